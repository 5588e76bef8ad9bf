* ==========================================================================
* trim_ctrl.spice : trim code level shifters
* ==========================================================================

.subckt trim_ctrl vdd vdd_logic vss code0 code1 code2 code3 code4
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4

* ---------------------------------------------------------------------------
* Level shifters, one for each code bit
* ---------------------------------------------------------------------------
* The second pull-down of each latch takes its source from the code pin and
* its gate from vdd_logic, so it conducts only while the bit is low and no
* thin-oxide input inverter is needed. The pin must be driven by a logic
* output, because it sinks the latch's discharge (under 30 uA for a few ns)
* on a falling bit. The code is static through a frame.
Xmn0a   b0_n     code0      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; 35 uA at 1.08 V and ss, 5x MP0A
Xmn0b   trim_b0  vdd_logic  code0    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; matches MN0A, 30 pA off at ff 85 C
Xmp0a   b0_n     trim_b0    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; 6.6 uA at ss, so the pull-down wins
Xmp0b   trim_b0  b0_n       vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; 60 fF line in 30 ns at ss

Xmn1a   b1_n     code1      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmn1b   trim_b1  vdd_logic  code1    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmp1a   b1_n     trim_b1    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0
Xmp1b   trim_b1  b1_n       vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0

Xmn2a   b2_n     code2      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmn2b   trim_b2  vdd_logic  code2    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmp2a   b2_n     trim_b2    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0
Xmp2b   trim_b2  b2_n       vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0

Xmn3a   b3_n     code3      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmn3b   trim_b3  vdd_logic  code3    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmp3a   b3_n     trim_b3    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0
Xmp3b   trim_b3  b3_n       vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0

Xmn4a   b4_n     code4      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmn4b   trim_b4  vdd_logic  code4    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmp4a   b4_n     trim_b4    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0
Xmp4b   trim_b4  b4_n       vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0

.ends trim_ctrl
