* ==========================================================================
* cmi_core.spice : CMI unit cell, switches and integration capacitor
* ==========================================================================

.subckt cmi_core vdd vss det cap cap_b gn gp vcasp sel_h rst_h

* ---------------------------------------------------------------------------
* NMOS pair
* ---------------------------------------------------------------------------
* MN1 is one finger width 10 % wider than MN2, so n UT ln(A W1/W2) stays
* near zero and the pair's bias is centred at every temperature.
Xmn1  gp    gn     det    vss  sg13_hv_nmos  w=11u     l=10u    ng=4   ; gm/ID 28 /V at 5 nA, 17 /V and IC 0.97 at 220 nA, table hv_nmos L=10u
Xmn2  gn    gn     vss    vss  sg13_hv_nmos  w=10u     l=10u    ng=4   ; WL 100 um2, bias sigma 0.7 to 1.0 mV in mismatch, a quarter of the gate on gn

* ---------------------------------------------------------------------------
* High-swing cascode mirror
* ---------------------------------------------------------------------------
* MP1 to MP6 are one unit finger, 1.7 um by 1.5 um, and A is the count ratio
* 26/30. The gate load on gp sets the settling at 5 nA, so the unit is
* 15 % of the earlier 1.7 by 10 um, and the lower A (0.87 against 0.93)
* keeps A below 0.975 in mismatch with the smaller area. The cascodes are
* the same unit, so the two rows share one pitch.
Xmp1  p1    gp     vdd    vdd  sg13_hv_pmos  w=51u     l=1.5u   ng=30  ; gm/ID 25 /V at 5 nA, 24 /V at 220 nA, tables hv_pmos L=1u and 2u
Xmp3  gp    vcasp  p1     vdd  sg13_hv_pmos  w=51u     l=1.5u   ng=30  ; unit cascode, Vsg 0.57 V at 220 nA typical
* Impact ionisation in MN1 and MP4 lifts A by about 0.015 at the fast
* corner and 3.6 V.
Xmp2  p2    gp     vdd    vdd  sg13_hv_pmos  w=44.2u   l=1.5u   ng=26  ; A = 26/30, sigma(A) 1.5 to 2 % at 5 nA with WL 88 um2
Xmp4  gn    vcasp  p2     vdd  sg13_hv_pmos  w=44.2u   l=1.5u   ng=26  ; same count as MP2, equal current density

* ---------------------------------------------------------------------------
* Output copy, N = 1
* ---------------------------------------------------------------------------
Xmp5  p5    gp     vdd    vdd  sg13_hv_pmos  w=51u     l=1.5u   ng=30  ; same count as MP1
Xmp6  pout  vcasp  p5     vdd  sg13_hv_pmos  w=51u     l=1.5u   ng=30  ; same count as MP3, output flat up to 1.3 V on cap

* ---------------------------------------------------------------------------
* Select, reset and integration capacitor
* ---------------------------------------------------------------------------
Xmsel pout  sel_h  cap    vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; 1.6 fC injection, 10 kOhm with cap at 1.3 V
Xmrst cap   rst_h  cap_b  vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; 1.0 fC injection, 4.7 kOhm
Xcint cap   cap_b  cap_cmim    w=31.56u  l=31.56u                      ; 1.494 pF of area and 5 fF of fringe

.ends cmi_core
