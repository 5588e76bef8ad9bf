* ==========================================================================
* loop_gain.sp : loop gain A at 5, 100 and 200 nA with gn held
* ==========================================================================
* Shared by the channel's and the core's loop benches. The deck provides
* Idet into det, the charge probe Vcapb, the gn probe Egn (v(gnprobe)) and
* the hold Rhold and Vhold on gn.

.control
setplot new
set results = $curplot
let currents = vector(3)
let currents[0] = 5n
let currents[1] = 100n
let currents[2] = 200n
let gains = vector(3)
let carried = vector(3)

let k = 0
while k < 3
  let current_now = currents[k]
  let current_high = current_now * 1.02
  let current_step = current_now * 0.02
  set current_text = $&current_now
  set high_text = $&current_high
  set step_text = $&current_step

  * Closed loop, swept up from 2.5 nA. Each point starts from the last,
  * because a cold operating point at 100 nA fails in some samples.
  alter rhold = 1e15
  dc idet 2.5n $current_text 2.5n
  let last = length(v(gnprobe)) - 1
  let gn_now = v(gnprobe)[last]
  let ratio_now = i(vcapb)[last] / $current_text
  let bias_now = v(det)[last]
  set gn_text = $&gn_now
  set ratio_text = $&ratio_now
  set bias_text = $&bias_now
  destroy $curplot
  setplot $results
  let carried[k] = (abs($ratio_text - 1) lt 0.1) and (abs($bias_text) lt 0.05)

  * gn held at its own point, photocurrent stepped by 2 %
  alter vhold dc = $gn_text
  alter rhold = 1
  dc idet $current_text $high_text $step_text
  let held = i(vhold)
  let gain_now = (held[1] - held[0]) / $step_text
  set gain_text = $&gain_now
  destroy $curplot
  setplot $results
  let gains[k] = $gain_text
  let k = k + 1
end

* A is printed only where the loop carries the detector current. The
* window is 10 %, because junction leakage at 85 C adds about 0.3 nA to
* the mirrored current at 5 nA.
let gain_5n = gains[0]
let gain_100n = gains[1]
let gain_200n = gains[2]
print gain_5n gain_100n gain_200n
print carried
if vecmin(carried) gt 0.5
  let gain_max = vecmax(gains)
  print gain_max
else
  echo "loop gain: the loop does not carry the detector current, no gain_max"
end
.endc
