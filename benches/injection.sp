channel injection efficiency testbench
* ==========================================================================
* injection.sp : injection efficiency at 10 nA into 20 MOhm, from sleep
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/frame_ctrl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls, integration from 61 to 69 us
Xseq  pd pre rst sel  frame_ctrl  tsleep=5u twake=25u treset=31u tint=8u tsample=2u vlog={vdd_logic}

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* detector model and input probe
Vin   det  dm  0
Idet  dm   0   10n
Rsh   dm   0   20Meg
Cdet  dm   0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000
.control
save v(det) v(rst) v(sel) i(vin) i(vcapb)
tran 50n 70u

* The frame starts from the sleep operating point, and every figure is
* read over the integration window. i(vin) counts the shunt's and the
* detector capacitance's currents, as the efficiency asks.
meas tran t_rst when v(rst)=0.6 fall=1
meas tran t_sel when v(sel)=0.6 fall=1
let t_late = t_rst - 10u
meas tran i_input avg i(vin) from=$&t_rst to=$&t_sel
meas tran i_mirror avg i(vcapb) from=$&t_late to=$&t_rst
meas tran v_det avg v(det) from=$&t_rst to=$&t_sel
meas tran v_det_hi max v(det) from=$&t_rst to=$&t_sel
meas tran v_det_lo min v(det) from=$&t_rst to=$&t_sel

let iph = @idet[dc]
let efficiency_pct = i_input / iph * 100
let mirror_ratio = i_mirror / iph
let latched = (v_det_hi gt 0.1) or (v_det_lo lt -0.1) or (mirror_ratio gt 2)
let vdet_mv = v_det * 1000
print mirror_ratio vdet_mv

* A clamp left on takes the photocurrent past the loop and still counts in
* i(vin), so both figures are printed only where the mirror carries the
* photocurrent over the last 10 us of reset, while rst holds the cap node,
* within 5 % plus 1 nA of junction leakage.
let carried_error = abs(i_mirror - iph)
let carried_window = 0.05 * iph + 1n
if carried_error lt carried_window
  print efficiency_pct latched
else
  echo "injection: the loop does not carry the photocurrent, no efficiency_pct or latched"
end
.endc
.end
