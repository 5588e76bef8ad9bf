channel linearity testbench
* ==========================================================================
* linearity.sp : seven frames from sleep, 5 to 220 nA, under the sequencer
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/sequencer_rtl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* 10 MHz clock, reset and a start request every 80 us from 4 us on
Vclk    clk    0  PULSE(0 {vdd_logic} 50n 5n 5n 45n 100n)
Vrstn   rst_n  0  PWL(0 0  0.5u 0  {0.5u+5n} {vdd_logic})
Vstart  start  0  PULSE(0 {vdd_logic} 4u 5n 5n 2u 80u)

* sequencer
Xseq  clk rst_n start pd pre rst sel sample busy  sequencer_rtl  vlog={vdd_logic}

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* detector model and input probe
* The photocurrent steps to its next value 2 us before each start, while the
* channel sleeps, so every frame sees one current from its wake on.
Vin   det  dm  0
Idet  dm   0   PWL(0 5n  82u 5n  82.01u 20n  162u 20n  162.01u 50n  242u 50n  242.01u 100n
+                  322u 100n  322.01u 150n  402u 150n  402.01u 200n  482u 200n  482.01u 220n)
Rsh   dm   0   20Meg
Cdet  dm   0   100f

* column line
Cline out  0   2p

* KLU halves the time of each step, which the clock's edges multiply
* The sleep operating point starts with gmin stepping, because a direct
* Newton step from zero meets a singular matrix at an inner node of one of
* the parked devices.
.options method=gear reltol=1e-4 itl1=1000 klu noopiter
.control
set wr_vecnames
set wr_singlescale
shell iverilog -g2012 -s sequencer_cosim -o sequencer.vvp $ROOT/rtl/*.sv $ROOT/benches/lib/sequencer_cosim.sv
save v(out) v(pd) v(rst) v(sel) v(sample) i(vcapb) @idet[current]
tran 20n 556u

* one record of all seven frames, split at the sample strobes
let iph = @idet[current]
wrdata linearity.dat v(out) v(pd) v(rst) v(sel) v(sample) i(vcapb) iph
.endc
.end
