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
* MP1 to MP6 are one unit finger, 1.7 um by 10 um, and A is the count ratio
* 28/30. The cascodes are the same unit, so the two rows share one pitch.
* At ff and 85 C no single vcasp saturates both MP3 at 5 nA and MP1 at
* 220 nA; bias_ref splits the shortfall, and A moves by less than 0.1 %.
Xmp1  p1    gp     vdd    vdd  sg13_hv_pmos  w=51u     l=10u    ng=30  ; gm/ID 25 /V at 5 nA, 19 /V at 220 nA, table hv_pmos L=10u
Xmp3  gp    vcasp  p1     vdd  sg13_hv_pmos  w=51u     l=10u    ng=30  ; unit cascode, Vsg 0.65 V at 220 nA typical
* Impact ionisation in MN1 and MP4 lifts A by about 0.015 at the fast
* corner and 3.6 V, so the ratio sits near 0.93 rather than 0.95.
Xmp2  p2    gp     vdd    vdd  sg13_hv_pmos  w=47.6u   l=10u    ng=28  ; A = 28/30, sigma(A) 0.9 % at 5 nA with WL 476 um2
Xmp4  gn    vcasp  p2     vdd  sg13_hv_pmos  w=47.6u   l=10u    ng=28  ; same count as MP2, equal current density

* ---------------------------------------------------------------------------
* Output copy, N = 1
* ---------------------------------------------------------------------------
Xmp5  p5    gp     vdd    vdd  sg13_hv_pmos  w=51u     l=10u    ng=30  ; same count as MP1
Xmp6  pout  vcasp  p5     vdd  sg13_hv_pmos  w=51u     l=10u    ng=30  ; same count as MP3, output flat up to 1.3 V on cap

* ---------------------------------------------------------------------------
* Select, reset and integration capacitor
* ---------------------------------------------------------------------------
Xmsel pout  sel_h  cap    vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; 1.6 fC injection, 10 kOhm with cap at 1.3 V
Xmrst cap   rst_h  cap_b  vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; 1.0 fC injection, 4.7 kOhm
Xcint cap   cap_b  cap_cmim    w=31.56u  l=31.56u                      ; 1.494 pF of area and 5 fF of fringe

.ends cmi_core
