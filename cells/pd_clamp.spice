* ==========================================================================
* pd_clamp.spice : sleep clamps, replica preset and paced wake hand-over
* ==========================================================================

.subckt pd_clamp vdd vss det gn gp gn_rep gp_rep pd_h pd_hb pre_h pre_hb

* ---------------------------------------------------------------------------
* Sleep clamps
* ---------------------------------------------------------------------------
Xmdet   det   pd_h    vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; sleep, 9 kOhm, 2 mV at 220 nA
Xmgn    gn    pd_h    vss     vss  sg13_hv_nmos  w=0.5u  l=1u    ng=1  ; 7 kOhm, 0.7 pA off at 85 C
Xmgp    gp    pd_hb   vdd     vdd  sg13_hv_pmos  w=0.5u  l=1u    ng=1  ; 20 kOhm, 1.9 pA off at 85 C

* ---------------------------------------------------------------------------
* Replica preset
* ---------------------------------------------------------------------------
Xmpren  gn    pre_h   gn_rep  vss  sg13_hv_nmos  w=0.5u  l=0.5u  ng=1  ; 4 kOhm, 1 mV of injection on gn at release
Xmprep  gp    pre_hb  gp_rep  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1  ; 14 kOhm, gp sits 0.3 to 0.8 V below vdd

* ---------------------------------------------------------------------------
* Wake clamp
* ---------------------------------------------------------------------------
* The gate stays at vdd through sleep and wake, so the pd edge puts no
* charge on det. From the fall of pre it discharges through a diode and the
* clamp fades as 1/t, which gives the regulator a few us to take over. The
* gate is then pulled down by MCV's own drive and grounded by the ramp.
Xmdetw  det   vw      vss     vss  sg13_hv_nmos  w=5u    l=0.45u ng=1  ; wake, 0.3 kOhm at vdd, 150 times the diode's W/L
Xmwus   vw    pd_hb   vdd     vdd  sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ; gate to vdd in sleep
Xmwuw   vw    pre_hb  vdd     vdd  sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ; gate to vdd in wake
Xmwd    vw    vw      vwx     vss  sg13_hv_nmos  w=0.3u  l=4u    ng=1  ; fade diode
Xmwx    vwx   pre_hb  vwy     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; diode path closed in wake
Xmwy    vwy   pd_hb   vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; and in sleep
Xmwk    vw    d1      vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; discharges the gate once MCV conducts
Xmwl    vw    vk      vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; grounds the gate once vk passes 0.5 V
Xcw     vw    vss     cap_cmim  w=14u l=14u                            ; 290 fF, sets the fade

* ---------------------------------------------------------------------------
* Floor regulator
* ---------------------------------------------------------------------------
* Below a floor about 4 mV under vss, the amplifier turns on MCV, which
* draws the missing detector current from gp. The loop then mirrors the
* photocurrent within a few us while det stays near zero. Above the floor it
* idles with MCV off, so it never sinks current and never latches the loop.
* It is held off in sleep and wake and ends when the kill ramp trips.
Xmpt    vs    gp_rep  vdd     vdd  sg13_hv_pmos  w=64u   l=1u    ng=8  ; 80 nA tail, 1.25 nA per square of MP1R
Xmp1    d1    det     vs      vdd  sg13_hv_pmos  w=9u    l=2u    ng=1  ; 0.9 of MP2, floor nUT ln(10/9) below vss
Xmp2    d2    vss     vs      vdd  sg13_hv_pmos  w=10u   l=2u    ng=1  ; input at vss, 1.4 mV pair sigma
Xmn3    d2    d2      vss     vss  sg13_hv_nmos  w=4u    l=8u    ng=1  ; mirror, 1.8 mV pair sigma
Xmn4    d1    d2      vss     vss  sg13_hv_nmos  w=4u    l=8u    ng=1  ; output d1
Xmcs    cv    kl      gp      vdd  sg13_hv_pmos  w=2u    l=0.45u ng=1  ; opens at the kill, so MCV leaks nothing from gp
Xmcv    cv    d1      det     vss  sg13_hv_nmos  w=10u   l=1u    ng=1  ; conveys up to 300 nA from gp, d1 0.35 to 0.6 V
Xmcl    cv    gn_rep  vss     vss  sg13_hv_nmos  w=0.3u  l=10u   ng=1  ; 40 pA keeps cv defined once killed, else DC fails
Xmd1s   d1    pd_h    vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; MCV off in sleep
Xmd1w   d1    pre_h   vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; and in wake
Xmd1k   d1    kl      vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; and once killed
Xcg     d1    vss     cap_cmim  w=4.1u  l=4.1u                         ; 25 fF, 100 fF slowed the hand-over

* ---------------------------------------------------------------------------
* Kill ramp
* ---------------------------------------------------------------------------
* vk rises from the fall of pre. Near 0.5 V it grounds the wake clamp gate,
* about 5 us on. At three Vgs, 20 to 56 us on over the corners, kb falls and
* kl rises, which ends the regulator well before the end of reset.
Xmkr    vk    pre_h   vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; holds vk low in wake
Xmkp    vk    pd_h    vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; holds vk low in sleep
Xmkc    vk    gp_rep  vdd     vdd  sg13_hv_pmos  w=1u    l=1u    ng=1  ; 1.25 nA charge
Xck     vk    vss     cap_cmim  w=3.7u  l=3.7u                         ; 20 fF, about 0.06 V/us
Xmki    kb    vk      kd      vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; kill detector, trips at three Vgs on vk
Xmkd    kd    kd      ke      vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; raises the trip point
Xmke    ke    ke      vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; raises the trip point
Xmkb    kb    gp_rep  vdd     vdd  sg13_hv_pmos  w=1u    l=1u    ng=1  ; 1.25 nA load
Xmks    kb    pd_hb   vdd     vdd  sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ; holds kb high in sleep
Xmkq    kp    kb      vdd     vdd  sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ; inverter, on once kb falls
Xmkl    kl    gp_rep  kp      vdd  sg13_hv_pmos  w=1u    l=1u    ng=1  ; 1.25 nA into kl
Xmkn    kl    gn_rep  vss     vss  sg13_hv_nmos  w=1u    l=1u    ng=1  ; 0.2 nA load
Xmkz    kl    pd_h    vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; holds kl low in sleep
Xmky    kl    pre_h   vss     vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ; and in wake, for a wake without sleep
Xckl    kl    vss     cap_cmim  w=3.7u  l=3.7u                         ; 20 fF, MCV fades over a few us

.ends pd_clamp
