channel detector bias in frames from sleep
* ==========================================================================
* frame_bias.sp : detector bias over integration, frames from sleep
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

* detector model
Idet  det  0   5n
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000
.control
save v(det) v(rst) v(sel) i(vcapb)

* results, one row per current
setplot new
set results = $curplot
let currents = vector(3)
let currents[0] = 5n
let currents[1] = 10n
let currents[2] = 200n
let biases = vector(3)
let carried = vector(3)

* Each frame starts from the sleep operating point, as after a long
* power-down, and the bias is det averaged over the integration window.
let k = 0
while k < 3
  let current_now = currents[k]
  set current_text = $&current_now
  alter idet dc = $current_text
  tran 50n 70u
  meas tran t_rst when v(rst)=0.6 fall=1
  meas tran t_sel when v(sel)=0.6 fall=1
  let t_late = t_rst - 5u
  meas tran det_mean avg v(det) from=$&t_rst to=$&t_sel
  meas tran mirror_mean avg i(vcapb) from=$&t_late to=$&t_rst

  * A clamp or preset left on takes the photocurrent past the loop, so a
  * frame counts only where the mirror carries the photocurrent at the end
  * of reset, while rst still holds the cap node, within 10 % plus 1 nA of
  * junction leakage. MP5 against MP1 alone has a sigma of 2.3 % at slow.
  let error_now = abs(mirror_mean - $current_text)
  let allowed = 0.1 * $current_text + 1n
  let carried_now = error_now lt allowed
  set bias_text = $&det_mean
  set carried_text = $&carried_now
  let bias_mv = det_mean * 1000
  let mirror_na = mirror_mean * 1e9
  echo "frame_bias at $current_text A: det $&bias_mv mV, mirror $&mirror_na nA, carried $carried_text"
  destroy $curplot
  setplot $results
  let biases[k] = $bias_text
  let carried[k] = $carried_text
  let k = k + 1
end

if vecmin(carried) gt 0.5
  let frame_vdet_max_mv = vecmax(biases) * 1000
  let frame_vdet_min_mv = vecmin(biases) * 1000
  print frame_vdet_max_mv frame_vdet_min_mv
else
  echo "frame_bias: a frame did not carry the photocurrent, no figures"
end
.endc
.end
