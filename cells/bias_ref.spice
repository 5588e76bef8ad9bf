* ==========================================================================
* bias_ref.spice : weak-inversion reference, cascode bias and loop replica
* ==========================================================================

.subckt bias_ref vdd vss pd_h pd_hb ibias_p vcasp gn_rep gp_rep

* ---------------------------------------------------------------------------
* Beta multiplier
* ---------------------------------------------------------------------------
* The NMOS pair runs in weak inversion, so I = UT ln(8) / R on rppd. This
* spreads 0.77x to 1.32x over the corners, against 0.4x to 3x for a
* strong-inversion multiplier on rhigh.
Xmpa   ibias_p ibias_p vdd   vdd  sg13_hv_pmos  w=4u    l=4u    ng=1    ; bias unit, 1 uA, gm/ID 6.8 for 0.8 % sigma, table hv_pmos L=4u
Xmpb   vn      ibias_p vdd   vdd  sg13_hv_pmos  w=4u    l=4u    ng=1    ; bias unit, 1 uA
Xmna   vn      vn      vss   vss  sg13_hv_nmos  w=40u   l=2u    ng=4    ; IC 0.18, gm/ID 25 at 1 uA, table hv_nmos L=2u
Xmnb   ibias_p vn      vr    vss  sg13_hv_nmos  w=320u  l=2u    ng=32   ; K = 8, IC 0.03, gm/ID 28, table hv_nmos L=2u
Xrref  vr      vss     vss   rppd  w=1u  l=59u  b=3                      ; 62 kOhm, rppd for its 9 % spread over corners

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* Power-down discharges kick, so the next release or supply ramp always
* sees MSU on. The bias unit MSX then charges kick to vdd and MSU stays
* off with no current drawn while the reference runs.
Xmsg   su      pd_h    vdd   vdd  sg13_hv_pmos  w=1u    l=1u    ng=1    ; opens the leg in power-down
Xmsu   vn      kick    su    vdd  sg13_hv_pmos  w=1u    l=4u    ng=1    ; 10 to 15 uA kick into vn
Xmsx   kick    ibias_p vdd   vdd  sg13_hv_pmos  w=4u    l=4u    ng=1    ; bias unit, ends the kick within 1 us
Xmsd   kick    pd_h    vss   vss  sg13_hv_nmos  w=1u    l=1u    ng=1    ; arms the kick in power-down
Xcsu   kick    vss     cap_cmim  w=10u  l=10u                            ; 150 fF, holds kick low through a supply ramp

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* vdd - vcasp is the sum of two weak-inversion PMOS gate voltages, so it
* follows the threshold of MP1 and MP3 over process and temperature. At ff,
* 3.6 V and 85 C no single vcasp saturates both MP3 at 5 nA and MP1 at
* 220 nA (an even split leaves both about 70 mV short of vdsat). MP1 is
* kept at the edge of saturation and MP3 takes the shortfall, because MP3
* in triode moves the output ratio by under 0.1 %, whereas every 0.1 V less
* drop adds about 0.8 % to the 5 nA output through leakage at MP6's drain.
Xmca   vy      vy      vdd   vdd  sg13_hv_pmos  w=300u  l=1u    ng=30   ; stands for MP1, gm/ID 25, IC 0.007, table hv_pmos L=1u, width set by a vcasp sweep
Xmcb   vcasp   vcasp   vy    vy   sg13_hv_pmos  w=200u  l=0.45u ng=20   ; stands for MP3, bulk at source, gm/ID 26, table hv_pmos L=0.45u, width set by the same sweep
Xmnc   vcasp   vn      vss   vss  sg13_hv_nmos  w=10u   l=2u    ng=1    ; 0.25 uA sink, quarter of MNA

* The start-up kick briefly pulls about ten times the sink's current
* through MNC, which would take vcasp about 0.15 V past its point. The
* cascode sources follow vcasp down and would be left below their points,
* where only the photocurrent's share lifts them again. The capacitor to
* vdd slows the fall, so vcasp settles from above, within 10 us at slow.
Xcvc   vcasp   vdd     cap_cmim  w=25.82u  l=25.82u                      ; 1.0 pF, 0.5 pF left 117 mV of undershoot at fast

* ---------------------------------------------------------------------------
* Loop replica
* ---------------------------------------------------------------------------
* Both branches run at the current density of the unit cell at 5 nA. The
* widths absorb the threshold shift from the core's lengths (PMOS L = 1.5u to
* 0.45u, about -30 mV, NMOS L = 10u to 1u, about +60 mV). The reference
* current follows UT / R, which alone moves both replica gates by 10 mV
* or so at slow and fast, so the widths are set for equal and opposite
* errors at those two corners rather than for zero error at typical.
Xmp1r  p1r     gp_rep  vdd   vdd  sg13_hv_pmos  w=780u  l=0.45u ng=78   ; MP1 at 5 nA scaled to 0.5 uA, gm/ID 26, table hv_pmos L=0.45u
Xmp3r  gp_rep  vcasp   p1r   vdd  sg13_hv_pmos  w=780u  l=0.45u ng=78   ; MP3 copy, same fingers as MP1R
Xmnsp  gp_rep  vn      vss   vss  sg13_hv_nmos  w=20u   l=2u    ng=2    ; 0.5 uA sink, half of MNA
Xmpsn  gn_rep  ibias_p vdd   vdd  sg13_hv_pmos  w=2u    l=8u    ng=1    ; 0.25 uA source, quarter of a bias unit
Xmn2r  gn_rep  gn_rep  vss   vss  sg13_hv_nmos  w=310u  l=1u    ng=31   ; MN2 at 4.33 nA scaled to 0.25 uA, gm/ID 29, table hv_nmos L=1u

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
Xmpdi  ibias_p pd_hb   vdd   vdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1    ; bias units off
Xmpdn  vn      pd_h    vss   vss  sg13_hv_nmos  w=1u    l=0.5u  ng=1    ; sinks off
Xmpdc  vcasp   pd_hb   vdd   vdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1    ; cascodes off
Xmpdp  gp_rep  pd_hb   vdd   vdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1    ; replica PMOS gate to vdd
Xmpdg  gn_rep  pd_h    vss   vss  sg13_hv_nmos  w=1u    l=0.5u  ng=1    ; replica NMOS gate to vss

.ends bias_ref
