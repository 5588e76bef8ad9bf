pd_clamp block testbench
* ==========================================================================
* pd_clamp.sp : clamp resistance, leakage and the wake hand-over
* ==========================================================================

* ---------------------------------------------------------------------------
* Supplies, controls and node forcing
* ---------------------------------------------------------------------------
Vdd     vdd     0       {vdd}

* stand-ins for the level shifters, 3.3 V controls
* The operating points use the DC values. Every transient sees pre low
* until 2 us, and only the hand-over runs long enough for pre to rise at
* 2 us and fall at 10 us.
Vpdh    pd_h    0       0
Vpdhb   pd_hb   0       {vdd}
Vpreh   pre_h   0       DC 0      PWL(0 0        2u 0        2.001u {vdd}  10u {vdd}  10.001u 0)
Vprehb  pre_hb  0       DC {vdd}  PWL(0 {vdd}    2u {vdd}    2.001u 0      10u 0      10.001u {vdd})

* stand-ins for the core and the replica
Vdet    detf    0       0
Vgn     gnf     0       0
Vgp     gpf     0       {vdd}
Rdet    det     detf    1
Rgn     gn      gnf     1
Rgp     gp      gpf     1
Vgnr    gnrf    0       0
Vgpr    gprf    0       {vdd}
Rgnr    gn_rep  gnrf    1
Rgpr    gp_rep  gprf    1

* replica diodes at the unit densities of bias_ref, idle until the
* hand-over lets the replica lines go
Xrepp   gp_rep  gp_rep  vdd     vdd  sg13_hv_pmos  w=8u    l=1u    ng=1
Xrepn   gn_rep  gn_rep  0       0    sg13_hv_nmos  w=10u   l=1u    ng=1
Irepp   gp_rep  0       0
Irepn   vdd     gn_rep  0

* detector for the hand-over, open until altered
Ihand   det     0       0
Rhand   det     0       1e15
Chand   det     0       140f

Xclamp  vdd 0 det gn gp gn_rep gp_rep pd_h pd_hb pre_h pre_hb  pd_clamp

.options method=gear reltol=1e-4

.control
set num_threads=1
option numdgt=7
op
let tmp = v(vdd)
set vddv = $&tmp

* ---------------------------------------------------------------------------
* Sleep: det, gn to vss and gp to vdd
* ---------------------------------------------------------------------------
alter vpdh dc = $vddv
alter vpdhb dc = 0
alter vdet dc = 10m
alter vgn dc = 10m
let tmp = $vddv - 10m
alter vgp dc = $&tmp
op
let r1 = 10m / abs(i(vdet)) / 1000
let r2 = 10m / abs(i(vgn)) / 1000
let r3 = 10m / abs(i(vgp)) / 1000
echo "ron_det_kohm = $&r1"
echo "ron_gn_kohm = $&r2"
echo "ron_gp_kohm = $&r3"

* ---------------------------------------------------------------------------
* Pre: gn and gp to the replica
* ---------------------------------------------------------------------------
alter vpdh dc = 0
alter vpdhb dc = $vddv
alter vpreh dc = $vddv
alter vprehb dc = 0
alter vdet dc = 10m
alter vgnr dc = 0.45
alter vgn dc = 0.46
let tmp = $vddv - 0.65
alter vgpr dc = $&tmp
let tmp = $vddv - 0.64
alter vgp dc = $&tmp
op
let r4 = 10m / abs(i(vgn)) / 1000
let r5 = 10m / abs(i(vgp)) / 1000
let r6 = 10m / abs(i(vdet)) / 1000
echo "ron_pre_det_kohm = $&r6"
echo "ron_pre_gn_kohm = $&r4"
echo "ron_pre_gp_kohm = $&r5"

* ---------------------------------------------------------------------------
* Off: reset and integrate, gn and gp away from the replica
* ---------------------------------------------------------------------------
* The node currents come from the end of a short transient, with det at its
* designed bias and the widest gn and gp spread from 5 to 220 nA.
alter vpreh dc = 0
alter vprehb dc = $vddv
alter vdet dc = -2m
alter vgn dc = 0.55
alter vgnr dc = 0.35
let tmp = $vddv - 0.75
alter vgp dc = $&tmp
let tmp = $vddv - 0.45
alter vgpr dc = $&tmp
tran 10n 1u
let last = length(time) - 1
let ld = abs(i(vdet)[last]) * 1e12
let lg = abs(i(vgn)[last]) * 1e12
let lp = abs(i(vgp)[last]) * 1e12
let leak = (ld + lg + lp) / 1000
echo "leak_det_pa = $&ld"
echo "leak_gn_pa = $&lg"
echo "leak_gp_pa = $&lp"
echo "leak_na = $&leak"

* det dipping below vss at start-up
alter vdet dc = -0.2
tran 10n 1u
let last = length(time) - 1
let ldip = abs(i(vdet)[last]) * 1e12
echo "leak_dip_pa = $&ldip"

* ---------------------------------------------------------------------------
* Sleep supply current, clamped nodes left to the clamp
* ---------------------------------------------------------------------------
* The replica lines sit where bias_ref parks them in sleep, since the
* regulator and the kill ramp take their bias from gp_rep.
alter vpdh dc = $vddv
alter vpdhb dc = 0
alter vdet dc = 0
alter vgn dc = 0
alter vgp dc = $vddv
alter vgnr dc = 0
alter vgpr dc = $vddv
alter rdet = 1e15
alter rgn = 1e15
alter rgp = 1e15
tran 10n 1u
let last = length(time) - 1
let isl = abs(i(vdd)[last]) * 1e9
echo "sleep_leak_na = $&isl"

* ---------------------------------------------------------------------------
* Hand-over with no loop
* ---------------------------------------------------------------------------
* The replica lines come from the diodes at 1.25 nA (PMOS) and 0.205 nA
* (NMOS) per square, as in bias_ref, and gp is held. det draws 100 nA into
* 1 MOhm, so after the fall of pre at 10 us the regulator must carry all of
* it from gp. Once the kill ramp ends the window, det falls to -100 mV.
alter vpdh dc = 0
alter vpdhb dc = $vddv
alter rgp = 1
alter rgnr = 1e15
alter rgpr = 1e15
alter irepp dc = 10n
alter irepn dc = 2.05n
let tmp = $vddv - 0.5
alter vgp dc = $&tmp
alter ihand dc = 100n
alter rhand = 1Meg
tran 10n 70u
let convey = -i(vgp)
meas tran det_low min v(det) from=10.005u to=18u
meas tran det_hold avg v(det) from=16u to=18u
meas tran convey_hold avg convey from=16u to=18u
meas tran t_kill when convey=50n fall=1 from=18u
let handover_min_mv = det_low * 1000
let floor_mv = det_hold * 1000
let convey_na = convey_hold * 1e9
let kill_us = (t_kill - 10u) * 1e6
echo "handover_min_mv = $&handover_min_mv"
echo "floor_mv = $&floor_mv"
echo "convey_na = $&convey_na"
echo "kill_us = $&kill_us"

.endc

.end
