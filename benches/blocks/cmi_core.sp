cmi_core block testbench
* ==========================================================================
* cmi_core.sp : unit cell bias, loop gain, injection, linearity, settling
* ==========================================================================

.param vcasp_offset = 1.0
.param iph          = 10n
.param vgnrep       = 0.4
.param vgprep       = 2.8
.param tsleep       = 5u
.param twake        = 25u
.param treset       = 31u
.param tedge        = 1n
.param t1           = {tsleep}
.param t2           = {tsleep + twake}
.param t3           = {tsleep + twake + treset}

* ---------------------------------------------------------------------------
* Supplies and bench stand-ins
* ---------------------------------------------------------------------------
Vdd     vdd     0       {vdd}

* stand-in for bias_ref: vcasp, at vdd in sleep
Vcasp   vcasp   0       dc {vdd-vcasp_offset}  pwl(0 {vdd}  {t1} {vdd}  {t1+1u} {vdd-vcasp_offset})

* stand-in for bias_ref: replica outputs
Vgnrep  gn_rep  0       {vgnrep}
Vgprep  gp_rep  0       {vgprep}

* stand-ins for the level shifters, 3.3 V controls
* The dc values hold the reset phase for the operating points, and the
* transients start from sleep.
Vpdh    pd_h    0       dc 0       pwl(0 {vdd}  {t1} {vdd}  {t1+tedge} 0)
Vpdhb   pd_hb   0       dc {vdd}   pwl(0 0      {t1} 0      {t1+tedge} {vdd})
Vpreh   pre_h   0       dc 0       pwl(0 0      {t1} 0      {t1+tedge} {vdd}  {t2} {vdd}  {t2+tedge} 0)
Vprehb  pre_hb  0       dc {vdd}   pwl(0 {vdd}  {t1} {vdd}  {t1+tedge} 0      {t2} 0      {t2+tedge} {vdd})
Vrst    rst_h   0       dc {vdd}   pwl(0 {vdd}  {t3} {vdd}  {t3+tedge} 0)
Vsel    sel_h   0       dc {vdd}   pwl(0 0      {t1} 0      {t1+tedge} {vdd})

* detector model and input sense
Iph     dm      0       {iph}
Rsh     dm      0       20meg
Cdet    dm      0       100f
Vin     det     dm      0

* gn hold for the loop gain, open until altered
Vgnf    gnf     0       0.4
Rgnf    gn      gnf     1e15

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xcore   vdd 0 det cap cap_b gn gp vcasp sel_h rst_h pd_hb tb0 tb1 tb2 tb3 tb4 tn0 tn1 tn2 tn3 tn4 q  cmi_core

* trim lines at the reset code 16
Vtb0    tb0     0       0
Vtb1    tb1     0       0
Vtb2    tb2     0       0
Vtb3    tb3     0       0
Vtb4    tb4     0       {vdd}
Vtn0    tn0     0       {vdd}
Vtn1    tn1     0       {vdd}
Vtn2    tn2     0       {vdd}
Vtn3    tn3     0       {vdd}
Vtn4    tn4     0       0
Xclamp  vdd 0 det gn gp gn_rep gp_rep pd_h pd_hb pre_h pre_hb  pd_clamp

* integrated charge return
Vcapb   cap_b   0       0

.options method=gear reltol=1e-4

.control
set num_threads=1
option numdgt=7

* ---------------------------------------------------------------------------
* Detector bias, 5 to 200 nA
* ---------------------------------------------------------------------------
dc iph 5n 200n 5n
let vmax = vecmax(v(det)) * 1000
let vmin = vecmin(v(det)) * 1000
echo "vdet_max_mv = $&vmax"
echo "vdet_min_mv = $&vmin"

* ---------------------------------------------------------------------------
* Injection efficiency, 10 nA
* ---------------------------------------------------------------------------
op
let eff = 100 * i(vin) / 10n
let latch = (abs(v(det)) gt 0.1) or (i(vin) gt 20n) or (i(vcapb) gt 20n)
set latch_op = $&latch
echo "efficiency_pct = $&eff"

* ---------------------------------------------------------------------------
* Closed-loop points for the stand-ins
* ---------------------------------------------------------------------------
alter iph dc = 5n
op
let tmp = v(gn) - 0.03
set gn5 = $&tmp
let tmp = v(gp) + 0.03
set gp5 = $&tmp
let gnv = v(gn)
let vsgv = v(vdd) - v(gp)
echo "gn_5na_v = $&gnv"
echo "vsg_5na_v = $&vsgv"
alter iph dc = 100n
op
let tmp = i(vcapb)
set iout100 = $&tmp

* ---------------------------------------------------------------------------
* Loop gain, no shunt, gn held at its own operating point
* ---------------------------------------------------------------------------
* The gain is the change of the current into the gn hold over a 2 % step of
* the photocurrent, since MN2 draws a fixed current while gn is held.
alter rsh = 1e15
set gain_worst = 0
foreach na 5 100 200
  let cur = $na * 1e-9
  alter rgnf = 1e15
  alter iph dc = $&cur
  op
  let hold = v(gn)
  alter vgnf dc = $&hold
  alter rgnf = 1
  let cur = $na * 0.99e-9
  alter iph dc = $&cur
  op
  let tmp = i(vgnf)
  set ilow = $&tmp
  let cur = $na * 1.01e-9
  alter iph dc = $&cur
  op
  let gain = (i(vgnf) - $ilow) / ($na * 0.02e-9)
  set label = gain_{$na}na
  echo "$label = $&gain"
  if gain gt $gain_worst
    set gain_worst = $&gain
  end
end
echo "gain_max = $gain_worst"

* ---------------------------------------------------------------------------
* Frames from sleep, replica stand-ins 30 mV towards lower current
* ---------------------------------------------------------------------------
alterparam vgnrep = $gn5
alterparam vgprep = $gp5
set tpre = 30e-6
set tend = 61e-6

* bias at the end of reset and supply current in sleep, 5 nA
alterparam iph = 5n
reset
save v(det) i(vdd)
tran 10n 61u 0 200n
let last = length(time) - 1
let loopmv = v(det)[last] * 1000
echo "loop_vdet_mv = $&loopmv"
let k = mean(time lt 4.5u) * length(time)
let isleep = -i(vdd)[k] * 1e9
echo "sleep_current_na = $&isleep"

* latch check after settling, 10 nA
alterparam iph = 10n
reset
save v(det) i(vin) i(vcapb)
tran 10n 61u 0 200n
let last = length(time) - 1
let latch = (abs(v(det)[last]) gt 0.1) or (i(vin)[last] gt 20n) or (i(vcapb)[last] gt 20n) or ($latch_op gt 0)
echo "latched = $&latch"

* mirrored current within 1 % after the release of pre, 100 nA
alterparam iph = 100n
reset
save i(vcapb)
tran 10n 61u 0 200n
let outside = abs(i(vcapb) - $iout100) gt 0.01 * abs($iout100)
let tlast = vecmax(outside * time)
let settle = (tlast - $tpre) * 1e6
if settle lt 0
  let settle = 0
end
echo "settle_us = $&settle"

* ---------------------------------------------------------------------------
* Linearity, 220 nA into a reset cap
* ---------------------------------------------------------------------------
* The charge is read as the integral of the cap_b current, and the mirror
* error as the spread of that current while cap rises from 0.05 to 1.3 V.
alterparam iph = 220n
reset
save v(cap) i(vcapb)
tran 5n 73u 0 20n
let charge = integ(i(vcapb))
let k = mean(time lt 61u) * length(time)
let x = (61u - time[k-1]) / (time[k] - time[k-1])
let q0 = charge[k-1] + x * (charge[k] - charge[k-1])
let v0 = v(cap)[k-1] + x * (v(cap)[k] - v(cap)[k-1])
let k = mean(time lt 69u) * length(time)
let x = (69u - time[k-1]) / (time[k] - time[k-1])
let q1 = charge[k-1] + x * (charge[k] - charge[k-1])
let v1 = v(cap)[k-1] + x * (v(cap)[k] - v(cap)[k-1])
let electrons = (q1 - q0) / 1.602177e-19
let swing = v1 - v0
echo "capacity_e = $&electrons"
echo "cap_swing_v = $&swing"
let window = (time gt 61u) and (v(cap) gt 0.05) and (v(cap) lt 1.3)
let reach = vecmax(v(cap))
if reach gt 1.3
  let imax = vecmax(window * i(vcapb))
  let imin = vecmin(window * i(vcapb) + (1 - window))
  let spread = 200 * (imax - imin) / (imax + imin)
  echo "mirror_error_pct = $&spread"
end

.endc

.end
