* ==========================================================================
* cmi_core.spice : CMI unit cell, switches and integration capacitor
* ==========================================================================

.subckt cmi_core vdd vss det cap cap_b gn gp vcasp sel_h rst_h pd_hb
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 q

* ---------------------------------------------------------------------------
* NMOS pair
* ---------------------------------------------------------------------------
* MN1's fingers are 12 % wider than MN2's, so n UT ln(A W1/W2) offsets the
* lower drain voltage that MN3 gives MN1, and the pair's bias is centred at
* every temperature.
Xmn1  gd    gn     det    vss  sg13_hv_nmos  w=11.22u  l=10u    ng=4   ; gm/ID 28 /V at 5 nA, 17 /V and IC 0.97 at 220 nA, table hv_nmos L=10u
Xmn2  gn    gn     vss    vss  sg13_hv_nmos  w=10u     l=10u    ng=4   ; WL 100 um2, bias sigma 0.7 to 1.0 mV in mismatch, a quarter of the gate on gn

* MN3 holds MN1's drain about 1.1 V below vdd. With gp on MN1's drain,
* impact ionisation at 3.4 V drew 2.3 % of the current from gp into the
* substrate at 5 nA, ff and 85 C (0.12 nA), which lifted det by 0.7 mV.
Xmn3  gp    vcasp  gd     vss  sg13_hv_nmos  w=10u     l=1u     ng=2   ; IC 0.07 at 220 nA, table hv_nmos L=1u, 1.3 V across it at 3.6 V

* ---------------------------------------------------------------------------
* High-swing cascode mirror
* ---------------------------------------------------------------------------
* MP1 to MP6 are one unit finger, 1.7 um by 1.5 um, and A is the count ratio
* 26/30 at the reset code (23 units of MP2 and 3 from the trim block). The
* gate load on gp sets the settling at 5 nA, so the unit is 15 % of the
* earlier 1.7 by 10 um, and the lower A (0.87 against 0.93) keeps A below
* 0.975 in mismatch with the smaller area. The cascodes are the same unit,
* so the two rows share one pitch.
Xmp1  p1    gp     vdd    vdd  sg13_hv_pmos  w=51u     l=1.5u   ng=30  ; gm/ID 25 /V at 5 nA, 24 /V at 220 nA, tables hv_pmos L=1u and 2u
* MP3 and MP4 sit in wells of their own, tied to their sources. MP4's
* drain current to its well (0.11 nA at 5 nA, ff and 85 C) then comes from
* MP2's current instead of from vdd, and no longer adds to gn. With MP3's
* well on vdd the loop's operating points no longer converged directly.
* MP6 sits in a well on p5 as well. On vdd its body effect held p5 58 mV
* above p1 at ff, 3.0 V and 85 C, and MP5 left saturation before MP1 at
* high current.
Xmp3  gp    vcasp  p1     p1   sg13_hv_pmos  w=51u     l=1.5u   ng=30  ; unit cascode, Vsg 0.57 V at 220 nA typical
Xmp2  p2    gp     vdd    vdd  sg13_hv_pmos  w=39.1u   l=1.5u   ng=23  ; with the trim block's 3 units A = 26/30, sigma(A) 1.5 to 2 %
Xmp4  gn    vcasp  p2     p2   sg13_hv_pmos  w=39.1u   l=1.5u   ng=23  ; same count as MP2, equal current density

* The cascode sources p2, p5 and q float in power-down and sink towards
* vss, and at wake only their own few nA would lift them again, with the
* cascodes off until then. They are held at vdd in power-down, as gp is,
* and fall to their points through their cascodes while the preset holds
* gn. p1 is left free, because from vdd its charge kept the dark loop's
* current up at the end of reset.
Xmc2  p2    pd_hb  vdd    vdd  sg13_hv_pmos  w=0.5u    l=1u     ng=1   ; as the gp clamp, 20 kOhm, off in a frame
Xmc5  p5    pd_hb  vdd    vdd  sg13_hv_pmos  w=0.5u    l=1u     ng=1   ; as Xmc2
Xmcq  q     pd_hb  vdd    vdd  sg13_hv_pmos  w=0.5u    l=1u     ng=1   ; as Xmc2, q falls 0.4 to 0.6 V at wake

* ---------------------------------------------------------------------------
* Output copy, N = 1
* ---------------------------------------------------------------------------
Xmp5  p5    gp     vdd    vdd  sg13_hv_pmos  w=51u     l=1.5u   ng=30  ; same count as MP1
Xmp6  pout  vcasp  p5     p5   sg13_hv_pmos  w=51u     l=1.5u   ng=30  ; same count as MP3, output flat up to 1.3 V on cap

* ---------------------------------------------------------------------------
* Select, reset and integration capacitor
* ---------------------------------------------------------------------------
Xmsel pout  sel_h  cap    vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; 1.6 fC injection, 10 kOhm with cap at 1.3 V
Xmrst cap   rst_h  cap_b  vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; 1.0 fC injection, 4.7 kOhm
Xcint cap   cap_b  cap_cmim    w=31.56u  l=31.56u                      ; 1.494 pF of area and 5 fF of fringe

* ---------------------------------------------------------------------------
* Detector-bias trim
* ---------------------------------------------------------------------------
* MT is 6 units of MP2 whose current is split into 36 equal parts by the
* splitters, so each part is 1/6 of a unit and moves A by 0.64 %, about
* 0.2 mV of bias at 27 C. trim_b0 to trim_b4 steer groups of 1, 2, 4, 8 and
* 16 parts into gn, and their complements trim_n0 to trim_n4 into the dump
* diode MX. 2 parts always go to gn and 3 always to the dump. The reset code
* 16 sends 18 parts to gn, 3 units, so A = 26/30.
* The splitters share one well tied to q, so their drain leakage comes out
* of the split current. MX holds the dump about as far above vss as MN2
* holds gn, so every splitter drain sits near gn's voltage, leaks alike and
* keeps its share of the current. q is a port only so that the channel can
* add the capacitance of the well's junction to the substrate, which the
* extraction leaves out.

Xmt   q     gp     vdd    vdd  sg13_hv_pmos  w=10.2u   l=1.5u   ng=6   ; MP2 unit, drain at q, 0.3 to 0.4 V across it

Xms0  d0    vcasp  q      q    sg13_hv_pmos  w=1.7u    l=4u     ng=1   ; splitter unit, WL 6.8 um2, sigma 5 %, DNL sigma 0.3 LSB at code 16
Xms1  d1    vcasp  q      q    sg13_hv_pmos  w=3.4u    l=4u     ng=2   ; 2 units
Xms2  d2    vcasp  q      q    sg13_hv_pmos  w=6.8u    l=4u     ng=4   ; 4 units
Xms3  d3    vcasp  q      q    sg13_hv_pmos  w=13.6u   l=4u     ng=8   ; 8 units
Xms4  d4    vcasp  q      q    sg13_hv_pmos  w=27.2u   l=4u     ng=16  ; 16 units
Xmsg  gn    vcasp  q      q    sg13_hv_pmos  w=3.4u    l=4u     ng=2   ; 2 units, always to gn
Xmsd  dump  vcasp  q      q    sg13_hv_pmos  w=5.1u    l=4u     ng=3   ; 3 units, always to the dump
Xmx   dump  dump   vss    vss  sg13_hv_nmos  w=1.2u    l=10u    ng=1   ; W/L a ninth of MN2's for 3 to 34 parts, dump within 60 mV of gn

Xsn0  d0    trim_b0  gn   vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; 3 kOhm on, 1 mV at 200 nA
Xsd0  d0    trim_n0  dump vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; as Xsn0, into the dump
Xsn1  d1    trim_b1  gn   vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; as bit 0
Xsd1  d1    trim_n1  dump vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; as bit 0
Xsn2  d2    trim_b2  gn   vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; as bit 0
Xsd2  d2    trim_n2  dump vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; as bit 0
Xsn3  d3    trim_b3  gn   vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; as bit 0
Xsd3  d3    trim_n3  dump vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; as bit 0
Xsn4  d4    trim_b4  gn   vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; as bit 0
Xsd4  d4    trim_n4  dump vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ; as bit 0

.ends cmi_core
