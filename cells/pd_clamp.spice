* ==========================================================================
* pd_clamp.spice : sleep clamps and replica preset switches
* ==========================================================================

.subckt pd_clamp vdd vss det gn gp gn_rep gp_rep pd_h pd_hb pre_h pre_hb

* ---------------------------------------------------------------------------
* Sleep clamps
* ---------------------------------------------------------------------------
* The det clamp is a 20 um stack because det falls to about -0.1 V during
* wake at high photocurrent, and the off clamp must not take part of it.
Xmdet1  det   pd_h    dmid    vss  sg13_hv_nmos  w=0.5u  l=10u   ng=1  ; 58 pA at det = -0.2 V, fast corner
Xmdet2  dmid  pd_h    vss     vss  sg13_hv_nmos  w=0.5u  l=10u   ng=1  ; 150 kOhm for the stack, 33 mV at 220 nA in sleep
Xmgn    gn    pd_h    vss     vss  sg13_hv_nmos  w=0.5u  l=1u    ng=1  ; 7 kOhm, 0.7 pA off at 85 C
Xmgp    gp    pd_hb   vdd     vdd  sg13_hv_pmos  w=0.5u  l=1u    ng=1  ; 20 kOhm, 1.9 pA off at 85 C

* ---------------------------------------------------------------------------
* Replica preset
* ---------------------------------------------------------------------------
Xmpren  gn    pre_h   gn_rep  vss  sg13_hv_nmos  w=0.5u  l=0.5u  ng=1  ; 4 kOhm, 1 mV of injection on gn at release
Xmprep  gp    pre_hb  gp_rep  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1  ; 14 kOhm, gp sits 0.3 to 0.8 V below vdd

.ends pd_clamp
