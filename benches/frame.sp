channel frame testbench
* ==========================================================================
* frame.sp : one whole frame of the channel at 100 nA
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/sequencer_rtl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* 10 MHz clock, reset and one start request after 4 us of sleep
Vclk    clk    0  PULSE(0 {vdd_logic} 50n 5n 5n 45n 100n)
Vrstn   rst_n  0  PWL(0 0  0.5u 0  {0.5u+5n} {vdd_logic})
Vstart  start  0  PULSE(0 {vdd_logic} 4u 5n 5n 2u 1)

* sequencer
Xseq  clk rst_n start pd pre rst sel sample busy  sequencer_rtl  vlog={vdd_logic}

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* detector model and input probe
Vin   det  dm  0
Idet  dm   0   100n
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
save v(out) v(pd) v(rst) v(sel) v(sample) i(vcapb) v(det) v(xdut.cap) v(xdut.gp) v(xdut.gn)
tran 20n 80u

* record for the window measurement and the frame plot
let iph = 0 * time + @idet[dc]
wrdata frame.dat v(out) v(pd) v(rst) v(sel) v(sample) i(vcapb) iph v(det) v(xdut.cap) v(xdut.gp) v(xdut.gn)
.endc
.end
