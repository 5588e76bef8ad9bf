* channel.spice : wiring of a reduced channel for the wire-load reader
.subckt channel vdd vss det cap out
Xcore    vdd vss det cap cap_b core
Cw_det   det   vss  20f   ; pad
Cw_cap   cap   vss  30f
Cw_cap2  vss   cap  0.5p
Cw_out   out   vss  1e-12
.ends channel
.subckt other a vss
Cw_a     a     vss  1p
.ends other
