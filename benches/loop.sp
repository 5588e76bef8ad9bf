channel loop gain testbench
* ==========================================================================
* loop.sp : loop gain A at 5, 100 and 200 nA with gn held
* ==========================================================================
.include $ROOT/cells/channel.spice

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* static controls, reset phase
Vpd   pd_s   0  0
Vpre  pre_s  0  0
Vrst  rst_s  0  {vdd_logic}
Vsel  sel_s  0  {vdd_logic}
Rpd   pd_s   pd   1k
Rpre  pre_s  pre  1k
Rrst  rst_s  rst  1k
Rsel  sel_s  sel  1k

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* detector without shunt
Idet  det  0   5n
Cdet  det  0   100f

* gn hold, open until its resistor is altered
Rhold xdut.gn hold 1e15
Vhold hold 0 0
Egn   gnprobe 0 xdut.gn 0 1

* column line
Cline out  0   2p

* Loop nodes start near their operating point, as in the core's bench.
.nodeset v(xdut.gp)={vdd-0.5} v(det)=0

.options reltol=1e-6 abstol=1e-14 vntol=1e-9 itl1=1000
.include $ROOT/benches/lib/loop_gain.sp
.end
