* ==========================================================================
* channel_ideal.spice : ideal channel stand-in for the bench checks
* ==========================================================================
* det is held at -0.3 mV and the current drawn through it is copied onto
* cap_b, as by a loop that carries the photocurrent.

.subckt channel vdd vdd_logic vss det out pd pre rst sel cap_b
+ code0 code1 code2 code3 code4
Vloop   det    held  0
Vbias   held   vss   -0.3m
Fcopy   cap_b  vss   Vloop 1
Rout    out    vss   1Meg
.ends channel
