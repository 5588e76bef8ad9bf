channel frame testbench
* ==========================================================================
* frame.sp : one whole frame of the channel at 100 nA
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/frame_ctrl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls
Xseq  pd pre rst sel  frame_ctrl  tsleep=5u twake=25u treset=150u tint=8u tsample=2u vlog={vdd_logic}

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb  channel
Vcapb capb 0 0

* detector model and input probe
Vin   det  dm  0
Idet  dm   0   100n
Rsh   dm   0   20Meg
Cdet  dm   0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 itl1=1000
.control
set wr_vecnames
set wr_singlescale
save v(out) v(rst) v(sel) v(det) v(xdut.cap) v(xdut.gp) v(xdut.gn)
tran 20n 190u
wrdata frame.dat v(out) v(xdut.cap) v(det) v(xdut.gp) v(xdut.gn)

* integration window from the control edges
meas tran t_rst when v(rst)=0.6 fall=1
meas tran t_sel when v(sel)=0.6 fall=1
let t_start = t_rst + 100n
let t_end = 190u - 10n
meas tran v_start find v(out) at=$&t_start
meas tran v_end find v(out) at=$&t_end
meas tran vdet_int avg v(det) from=$&t_rst to=$&t_sel

let iph = @idet[dc]
let transimpedance_mohm = (v_end - v_start) / iph / 1e6
let swing_v = v_end - v_start
let vdet_mv = vdet_int * 1000
print transimpedance_mohm swing_v vdet_mv
.endc
.end
