channel power testbench
* ==========================================================================
* power.sp : power-down current before and after a frame, active power
* ==========================================================================
.include $ROOT/cells/channel.spice

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls
* Sleep to 40 us, wake 25 us, reset 31 us, integrate 8 us and sample 2 us,
* then pd and rst are asserted again at 106 us. The sleep before the frame
* is read from 20 to 40 us and the sleep after it from 126 to 146 us, 20 us
* after pd, as in the longer frame before.
.param tedge = 1n
.param tpd = 40u
.param tpre = 65u
.param trst = 96u
.param tsel = 104u
.param tback = 106u
Vpd   pd_s   0  PWL(0 {vdd_logic}  {tpd} {vdd_logic}  {tpd+tedge} 0  {tback} 0  {tback+tedge} {vdd_logic})
Vpre  pre_s  0  PWL(0 0  {tpd} 0  {tpd+tedge} {vdd_logic}  {tpre} {vdd_logic}  {tpre+tedge} 0)
Vrst  rst_s  0  PWL(0 {vdd_logic}  {trst} {vdd_logic}  {trst+tedge} 0  {tback} 0  {tback+tedge} {vdd_logic})
Vsel  sel_s  0  PWL(0 0  {tpd} 0  {tpd+tedge} {vdd_logic}  {tsel} {vdd_logic}  {tsel+tedge} 0)
Rpd   pd_s   pd   1k
Rpre  pre_s  pre  1k
Rrst  rst_s  rst  1k
Rsel  sel_s  sel  1k

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* detector model
Idet  det  0   200n
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 abstol=1e-15 itl1=1000
.control
set wr_vecnames
set wr_singlescale
save i(vdd) i(vlog) i(vpd) i(vpre) i(vrst) i(vsel) v(vdd) v(vdd_logic) v(pd) v(rst) v(sel) i(vcapb)
tran 20n 146u

* supply current with the control sources, and supply power
let i_total = -i(vdd) - i(vlog) + abs(i(vpd)) + abs(i(vpre)) + abs(i(vrst)) + abs(i(vsel))
let p_supply = -i(vdd) * v(vdd) - i(vlog) * v(vdd_logic)
let iph = 0 * time + @idet[dc]
wrdata power.dat i_total p_supply v(pd) v(rst) v(sel) i(vcapb) iph
.endc
.end
