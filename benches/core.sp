cmi_core loop gain testbench
* ==========================================================================
* core.sp : mirror ratio A of the core alone at 5, 100 and 200 nA
* ==========================================================================
.include $ROOT/cells/bias_ref.spice

* supplies
Vdd   vdd  0  {vdd}
Vpdh  pdh  0  0
Vpdhb pdhb 0  {vdd}

* reference for vcasp, running
Xbias vdd 0 pdh pdhb ibias vcasp gnrep gprep bias_ref
.nodeset v(xbias.vn)=0.5 v(ibias)={vdd-0.9} v(xbias.kick)={vdd}

* core in the reset state, capacitor return through the charge probe
Xdut  vdd 0 det cap capb gn gp vcasp sel rst cmi_core
Vsel  sel  0  {vdd}
Vrst  rst  0  {vdd}
Vcapb capb 0  0

* detector without shunt
Idet  det  0  5n
Cdet  det  0  100f

* gn hold, open until its resistor is altered
Rhold gn   hold 1e15
Vhold hold 0    0

* Loop nodes start near their operating point, and abstol is held at 1e-14 A.
* With 1e-16 A or without the nodesets, some mismatch samples defeat gmin and
* source stepping, and ngspice's transient fallback stops before the loop has
* settled, which prints a ratio that no DC point can give. Against that set-up
* the nominal A moves by 2e-4 at most over the three corners.
.nodeset v(vcasp)={vdd-0.95} v(gp)={vdd-0.5} v(det)=0

.options reltol=1e-7 abstol=1e-14 vntol=1e-9 itl1=1000
.control
setplot new
set results = $curplot
let currents = vector(3)
let currents[0] = 5n
let currents[1] = 100n
let currents[2] = 200n
let gains = vector(3)
let carried = vector(3)

* closed loop, then gn forced to its own operating point
let k = 0
while k < 3
  let current_now = currents[k]
  let current_step = current_now * 0.02
  alter rhold = 1e15
  set current_text = $&current_now
  alter idet dc = $current_text
  op
  let gn_now = v(gn)
  set gn_text = $&gn_now
  let ratio_now = i(vcapb) / $current_text
  let bias_now = v(det)
  set ratio_text = $&ratio_now
  set bias_text = $&bias_now
  destroy $curplot
  setplot $results
  let carried[k] = (abs($ratio_text - 1) lt 0.1) and (abs($bias_text) lt 0.05)
  alter vhold dc = $gn_text
  alter rhold = 1
  op
  let i_low = i(vhold)
  set low_text = $&i_low
  destroy $curplot
  setplot $results
  let current_high = current_now + current_step
  alter idet dc = $&current_high
  op
  let i_high = i(vhold)
  set high_text = $&i_high
  destroy $curplot
  setplot $results
  let gains[k] = ($high_text - $low_text) / current_step
  let k = k + 1
end

* A is printed only where the loop carries the detector current. The
* window is 10 %, because junction leakage at 85 C adds about 0.3 nA to
* the mirrored current at 5 nA.
let gain_5n = gains[0]
let gain_100n = gains[1]
let gain_200n = gains[2]
print gain_5n gain_100n gain_200n carried
if vecmin(carried) gt 0.5
  let gain_max = vecmax(gains)
  print gain_max
else
  echo "core: the loop does not carry the detector current, no gain_max"
end
.endc
.end
