* ==========================================================================
* loop_gain.sp : loop gain A at 5, 100 and 200 nA with gn held
* ==========================================================================
* Shared by the channel's and the core's loop benches. The deck provides
* Idet into det, the charge probe Vcapb, the gn probe Egn (v(gnprobe)) and
* the hold Rhold and Vhold on gn.

.control
* Closed loop, swept down from 200 nA so that every point starts from a
* running loop. A cold operating point at 5 nA can settle on the loop's
* zero-current state, with det floating up by about 0.4 V.
alter rhold = 1e15
dc idet 200n 5n -5n
let mirrored = i(vcapb)
let bias = v(det)
let gn_swept = v(gnprobe)
let gn_at = gn_swept[39]
let mirrored_at = mirrored[39]
let bias_at = bias[39]
set gn_5n = $&gn_at
set mirrored_5n = $&mirrored_at
set bias_5n = $&bias_at
let gn_at = gn_swept[20]
let mirrored_at = mirrored[20]
let bias_at = bias[20]
set gn_100n = $&gn_at
set mirrored_100n = $&mirrored_at
set bias_100n = $&bias_at
let gn_at = gn_swept[0]
let mirrored_at = mirrored[0]
let bias_at = bias[0]
set gn_200n = $&gn_at
set mirrored_200n = $&mirrored_at
set bias_200n = $&bias_at
destroy $curplot

setplot new
set results = $curplot
let currents = vector(3)
let currents[0] = 5n
let currents[1] = 100n
let currents[2] = 200n
let holds = vector(3)
let holds[0] = $gn_5n
let holds[1] = $gn_100n
let holds[2] = $gn_200n
let ratios = vector(3)
let ratios[0] = $mirrored_5n / 5n
let ratios[1] = $mirrored_100n / 100n
let ratios[2] = $mirrored_200n / 200n
let biases = vector(3)
let biases[0] = $bias_5n
let biases[1] = $bias_100n
let biases[2] = $bias_200n
let allowed = 0.1 + 1n / currents
let carried = (abs(ratios - 1) lt allowed) and (abs(biases) lt 0.05)
let gains = vector(3)

let k = 0
while k < 3
  let current_now = currents[k]
  let current_high = current_now * 1.02
  let current_step = current_now * 0.02
  set current_text = $&current_now
  set high_text = $&current_high
  set step_text = $&current_step
  let hold_now = holds[k]
  set gn_text = $&hold_now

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
* window is 10 % and 1 nA, because junction leakage at 85 C adds 0.3 to
* 0.5 nA to the mirrored current at 5 nA.
let gain_5n = gains[0]
let gain_100n = gains[1]
let gain_200n = gains[2]
print gain_5n gain_100n gain_200n
print ratios biases carried
if vecmin(carried) gt 0.5
  let gain_max = vecmax(gains)
  print gain_max
else
  echo "loop gain: the loop does not carry the detector current, no gain_max"
end
.endc
