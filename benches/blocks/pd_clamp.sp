pd_clamp block testbench
* ==========================================================================
* pd_clamp.sp : clamp on-resistance per state and off-state leakage
* ==========================================================================

* ---------------------------------------------------------------------------
* Supplies, controls and node forcing
* ---------------------------------------------------------------------------
Vdd     vdd     0       {vdd}

* stand-ins for the level shifters, 3.3 V controls
Vpdh    pd_h    0       0
Vpdhb   pd_hb   0       {vdd}
Vpreh   pre_h   0       0
Vprehb  pre_hb  0       {vdd}

* stand-ins for the core and the replica
Vdet    detf    0       0
Vgn     gnf     0       0
Vgp     gpf     0       {vdd}
Rdet    det     detf    1
Rgn     gn      gnf     1
Rgp     gp      gpf     1
Vgnr    gn_rep  0       0
Vgpr    gp_rep  0       {vdd}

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
alter vpdh dc = $vddv
alter vpdhb dc = 0
alter vdet dc = 0
alter vgn dc = 0
alter vgp dc = $vddv
alter vgnr dc = $vddv
alter vgpr dc = 0
alter rdet = 1e15
alter rgn = 1e15
alter rgp = 1e15
tran 10n 1u
let last = length(time) - 1
let isl = abs(i(vdd)[last]) * 1e9
echo "sleep_leak_na = $&isl"

.endc

.end
