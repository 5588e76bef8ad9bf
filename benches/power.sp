channel power testbench
* ==========================================================================
* power.sp : supply current in power-down and power while integrating 200 nA
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/frame_ctrl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls, 40 us of sleep before the frame
Xseq  pd pre rst sel  frame_ctrl  tsleep=40u twake=25u treset=150u tint=8u tsample=2u vlog={vdd_logic}

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb  channel
Vcapb capb 0 0

* detector model
Idet  det  0   200n
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 abstol=1e-15 itl1=1000
.control
save i(vdd) i(vlog) v(vdd) v(vdd_logic) v(rst) v(sel)
tran 20n 224u

* both supplies
let i_supply = -i(vdd) - i(vlog)
let p_supply = -i(vdd) * v(vdd) - i(vlog) * v(vdd_logic)
meas tran i_sleep avg i_supply from=20u to=40u
meas tran t_rst when v(rst)=0.6 fall=1
meas tran t_sel when v(sel)=0.6 fall=1
meas tran p_active avg p_supply from=$&t_rst to=$&t_sel

let pd_current_na = i_sleep * 1e9
let active_uw = p_active * 1e6
print pd_current_na active_uw
.endc
.end
