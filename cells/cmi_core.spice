* ==========================================================================
* cmi_core.spice : CMI unit cell, switches and integration capacitor
* ==========================================================================

.subckt cmi_core vdd vss det cap cap_b gn gp vcasp sel_h rst_h

* ---------------------------------------------------------------------------
* NMOS pair
* ---------------------------------------------------------------------------
Xmn1  gp    gn     det    vss  sg13_hv_nmos  w=40u     l=10u    ng=4   ; gm/ID 28 /V at 5 nA, 23.5 /V and IC 0.24 at 220 nA, table hv_nmos L=10u
Xmn2  gn    gn     vss    vss  sg13_hv_nmos  w=40u     l=10u    ng=4   ; WL 400 um2, 0.5 mV pair sigma, ABBA with MN1

* ---------------------------------------------------------------------------
* High-swing cascode mirror
* ---------------------------------------------------------------------------
* With vcasp 1.0 V below vdd, MP3 leaves saturation at 5 nA in the fast
* corner. A and N move by less than 0.1 % there, because MP1 and MP2 stay
* saturated and MP4 and MP6 keep their full drain voltage.
Xmp1  p1    gp     vdd    vdd  sg13_hv_pmos  w=50u     l=10u    ng=20  ; gm/ID 25 /V at 5 nA, 19 /V at 220 nA, table hv_pmos L=10u
Xmp3  gp    vcasp  p1     vdd  sg13_hv_pmos  w=50u     l=2u     ng=20  ; cascode, Vsg 0.54 V at 220 nA, table hv_pmos L=2u
* MP2 and MP4 have 2.45 um fingers, so A is 0.931 by geometry. Impact
* ionisation in MN1 and MP4 lifts A by about 0.015 at the fast corner and
* 3.6 V, and with 2.5 um fingers one sample in 15 reached 0.981.
Xmp2  p2    gp     vdd    vdd  sg13_hv_pmos  w=46.55u  l=10u    ng=19  ; A = 0.931, sigma(A) 0.9 % at 5 nA with WL 466 um2
Xmp4  gn    vcasp  p2     vdd  sg13_hv_pmos  w=46.55u  l=2u     ng=19  ; same finger width as MP2

* ---------------------------------------------------------------------------
* Output copy, N = 1
* ---------------------------------------------------------------------------
Xmp5  p5    gp     vdd    vdd  sg13_hv_pmos  w=50u     l=10u    ng=20  ; unit copy of MP1
Xmp6  pout  vcasp  p5     vdd  sg13_hv_pmos  w=50u     l=2u     ng=20  ; copy of MP3, output flat within 0.16 % up to 1.3 V on cap

* ---------------------------------------------------------------------------
* Select, reset and integration capacitor
* ---------------------------------------------------------------------------
Xmsel pout  sel_h  cap    vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; 1.6 fC injection, 10 kOhm with cap at 1.3 V
Xmrst cap   rst_h  cap_b  vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; 1.0 fC injection, 4.7 kOhm
Xcint cap   cap_b  cap_cmim    w=31.56u  l=31.56u                      ; 1.494 pF of area and 5 fF of fringe

.ends cmi_core
