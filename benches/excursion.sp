channel wake excursion testbench
* ==========================================================================
* excursion.sp : detector excursion from wake to the end of reset
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/frame_ctrl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls, rst falls at 61 us
Xseq  pd pre rst sel  frame_ctrl  tsleep=5u twake=25u treset=31u tint=8u tsample=2u vlog={vdd_logic}

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* detector model
Idet  det  0   0
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000
.control
save v(det) v(pd) v(rst) i(vcapb) v(vdd) v(xdut.ibias_p)

* results, one row per current
setplot new
set results = $curplot
let currents = vector(3)
let currents[0] = 0
let currents[1] = 5n
let currents[2] = 220n
let highs = vector(3)
let lows = vector(3)
let running = vector(3)

* one frame from sleep per current, read up to the fall of rst
let k = 0
while k < 3
  let current_now = currents[k]
  set current_text = $&current_now
  alter idet dc = $current_text
  tran 10n 62u
  meas tran t_pd when v(pd)=0.6 fall=1
  meas tran t_rst when v(rst)=0.6 fall=1
  let t_from = t_pd + 5n
  let t_late = t_rst - 5u
  meas tran det_high max v(det) from=$&t_from to=$&t_rst
  meas tran det_low min v(det) from=$&t_from to=$&t_rst
  meas tran mirror_end avg i(vcapb) from=$&t_late to=$&t_rst
  let drop = v(vdd) - v(xdut.ibias_p)
  meas tran bias_drop avg drop from=$&t_late to=$&t_rst

  * Settled loop: mirrored current within 10 % and 2 nA. In the dark the
  * loop still carries part of the preset current at the end of reset.
  let error_now = abs(mirror_end - $current_text)
  let allowed = 0.1 * $current_text + 2n
  let alive = (error_now lt allowed) and (bias_drop gt 0.5)
  set high_text = $&det_high
  set low_text = $&det_low
  set alive_text = $&alive
  let mirror_na = mirror_end * 1e9
  echo "excursion at $current_text A: $high_text V, $low_text V, mirror $&mirror_na nA, running $alive_text"
  destroy $curplot
  setplot $results
  let highs[k] = $high_text
  let lows[k] = $low_text
  let running[k] = $alive_text
  let k = k + 1
end

* the figures stand only where every frame ends with a running loop
if vecmin(running) gt 0.5
  let det_max_mv = vecmax(highs) * 1000
  let det_min_mv = vecmin(lows) * 1000
  print det_max_mv det_min_mv
else
  echo "excursion: a frame ended without a running loop, no figures"
end
.endc
.end
