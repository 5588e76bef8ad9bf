* channel.spice : a capacitor between two signal nets
.subckt channel vdd vss det cap
Cw_cap   cap   det  30f
.ends channel
