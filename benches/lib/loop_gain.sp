* ==========================================================================
* loop_gain.sp : loop gain A at 5, 100 and 200 nA with gn held
* ==========================================================================
* Shared by the channel's and the core's loop benches. The deck provides
* Idet into det, the charge probe Vcapb, the gn probe Egn (v(gnprobe)) and
* the hold Rhold and Vhold on gn.

.control
* Where gmin and source stepping fail, ngspice falls back to a transient
* operating point of 10 us, too short for a loop that settles in tens of us
* at low current, and the sweep then carries an unsettled state. The
* fallback runs for 300 us here.
optran 1 1 1 100n 300u 0

* Closed loop, swept down from 200 nA so that every point starts from a
* running loop. A cold operating point at 5 nA can settle on the loop's
* zero-current state, with det floating up by about 0.4 V.
alter rhold = 1e15
dc idet 200n 5n -5n
let gn_swept = v(gnprobe)
let gn_at = gn_swept[39]
set gn_5n = $&gn_at
let gn_at = gn_swept[20]
set gn_100n = $&gn_at
let gn_at = gn_swept[0]
set gn_200n = $&gn_at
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
let gains = vector(3)
let ratios = vector(3)
let biases = vector(3)
let returns = vector(3)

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
  let mirrored_now = i(vcapb)[0]
  set mirrored_text = $&mirrored_now
  let bias_now = v(det)[0]
  set bias_text = $&bias_now
  let return_now = held[0]
  set return_text = $&return_now
  destroy $curplot
  setplot $results
  let gains[k] = $gain_text
  let ratios[k] = $mirrored_text / currents[k]
  let biases[k] = $bias_text
  let returns[k] = $return_text / currents[k]
  let k = k + 1
end

* The held points are judged rather than the closed sweep, whose point at
* 5 nA can come back from ngspice with a probe current that breaks KCL in
* some cold mismatch samples. A held point is the loop's own when the hold
* returns under 10 % of the photocurrent, and the loop carries the detector
* current when the mirror is within 10 % and 1 nA of it, because junction
* leakage at 85 C adds 0.3 to 0.5 nA to the mirrored current at 5 nA.
let gain_5n = gains[0]
let gain_100n = gains[1]
let gain_200n = gains[2]
print gain_5n gain_100n gain_200n
let allowed = 0.1 + 1n / currents
let carried = (abs(ratios - 1) lt allowed) and (abs(biases) lt 0.05) and (abs(returns) lt 0.1)
print ratios biases returns carried
if vecmin(carried) gt 0.5
  let gain_max = vecmax(gains)
  print gain_max
else
  echo "loop gain: the loop does not carry the detector current, no gain_max"
end
.endc
