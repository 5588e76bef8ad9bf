* ==========================================================================
* channel_clamped.spice : channel stand-in with det clamped
* ==========================================================================
* det is clamped at vss and the mirror carries a fixed 5 nA, as with the
* wake clamp left on and gn and gp held at the replica.

.subckt channel vdd vdd_logic vss det out pd pre rst sel cap_b
+ code0 code1 code2 code3 code4
Vclamp  det    vss   0
Ihold   vss    cap_b 5n
Rout    out    vss   1Meg
.ends channel
