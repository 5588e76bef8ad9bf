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
save v(out) v(rst) v(sel) i(vcapb) v(det) v(xdut.cap) v(xdut.gp) v(xdut.gn)
tran 20n 190u

* record for the window measurement and the frame plot
let iph = 0 * time + @idet[dc]
wrdata frame.dat v(out) v(rst) v(sel) i(vcapb) iph v(det) v(xdut.cap) v(xdut.gp) v(xdut.gn)
.endc
.end
