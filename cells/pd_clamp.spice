* ==========================================================================
* pd_clamp.spice : sleep clamps and replica preset switches
* ==========================================================================

.subckt pd_clamp vdd vss det gn gp gn_rep gp_rep pd_h pd_hb pre_h pre_hb

* ---------------------------------------------------------------------------
* Sleep clamps
* ---------------------------------------------------------------------------
* det stays clamped through wake and is released with the replica preset,
* so the pd edge puts no charge on det. Each clamp puts under 1 fC on det.
* At the release det still falls by n UT ln(I / 5 nA) until the loop
* follows, about 150 mV at 220 nA and the fast corner.
Xmdet   det   pd_h    vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; sleep, 4.7 kOhm, 1 mV at 220 nA
Xmdetw  det   pre_h   vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; wake, holds det across the pd edge
Xmgn    gn    pd_h    vss     vss  sg13_hv_nmos  w=0.5u  l=1u    ng=1  ; 7 kOhm, 0.7 pA off at 85 C
Xmgp    gp    pd_hb   vdd     vdd  sg13_hv_pmos  w=0.5u  l=1u    ng=1  ; 20 kOhm, 1.9 pA off at 85 C

* ---------------------------------------------------------------------------
* Replica preset
* ---------------------------------------------------------------------------
Xmpren  gn    pre_h   gn_rep  vss  sg13_hv_nmos  w=0.5u  l=0.5u  ng=1  ; 4 kOhm, 1 mV of injection on gn at release
Xmprep  gp    pre_hb  gp_rep  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1  ; 14 kOhm, gp sits 0.3 to 0.8 V below vdd

.ends pd_clamp
