* ==========================================================================
* level_shift.spice : 1.2 V to 3.3 V control level shifter
* ==========================================================================

.subckt level_shift vdd vdd_logic vss in out outb

* ---------------------------------------------------------------------------
* Input inverter
* ---------------------------------------------------------------------------
Xmpi   inb   in         vdd_logic  vdd_logic  sg13_lv_pmos  w=0.15u  l=0.2u   ng=1  ; 0.03 um2 of gate, 0.4 nA off at ff 85 C
Xmni   inb   in         vss        vss        sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ; 0.02 um2 of gate, L = 0.13u leaked least at ff 85 C

* ---------------------------------------------------------------------------
* Input pair and cascodes
* ---------------------------------------------------------------------------
Xmn1   s1    in         vss        vss        sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ; 0.04 um2 of gate, 4 ns at ss 1.08 V against 3.6 V
Xmn2   s2    inb        vss        vss        sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ; matches MN1, so both edges match
Xmc1   na    vdd_logic  s1         vss        sg13_hv_nmos  w=4u     l=0.45u  ng=1  ; s1 stays below vdd_logic - 0.4 V
Xmc2   nb    vdd_logic  s2         vss        sg13_hv_nmos  w=4u     l=0.45u  ng=1  ; s2 stays below vdd_logic - 0.4 V

* ---------------------------------------------------------------------------
* Cross-coupled load
* ---------------------------------------------------------------------------
Xmp1   na    nb         vdd        vdd        sg13_hv_pmos  w=0.5u   l=2u     ng=1  ; weak, the pull-down wins at 3.6 V and 1.08 V
Xmp2   nb    na         vdd        vdd        sg13_hv_pmos  w=0.5u   l=2u     ng=1  ; weak, the pull-down wins at 3.6 V and 1.08 V

* ---------------------------------------------------------------------------
* Output buffers
* ---------------------------------------------------------------------------
Xmpo   out   na         vdd        vdd        sg13_hv_pmos  w=2u     l=0.45u  ng=1  ; 100 fF line in about 1 ns
Xmno   out   na         vss        vss        sg13_hv_nmos  w=1u     l=0.45u  ng=1  ; 100 fF line in about 1 ns
Xmpob  outb  nb         vdd        vdd        sg13_hv_pmos  w=2u     l=0.45u  ng=1  ; same as out
Xmnob  outb  nb         vss        vss        sg13_hv_nmos  w=1u     l=0.45u  ng=1  ; same as out

.ends level_shift
