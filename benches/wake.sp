channel wake testbench
* ==========================================================================
* wake.sp : wake from power-down to mirrored current within 1 % at 100 nA
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/frame_ctrl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls, pd released at 5 us
Xseq  pd pre rst sel  frame_ctrl  tsleep=5u twake=25u treset=31u tint=8u tsample=2u vlog={vdd_logic}

* channel, mirrored current returns through the charge probe in reset
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* detector model
Idet  det  0   100n
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000
.control
set wr_vecnames
set wr_singlescale
save i(vcapb)
tran 20n 61u
let imirror = i(vcapb)
wrdata wake.dat imirror
.endc
.end
