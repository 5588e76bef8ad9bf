* ==========================================================================
* trim_ctrl.spice : trim code level shifters
* ==========================================================================

.subckt trim_ctrl vdd vdd_logic vss code0 code1 code2 code3 code4
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4

* ---------------------------------------------------------------------------
* Level shifters, one for each code bit
* ---------------------------------------------------------------------------
* The second pull-down of each latch takes its source from the code pin and
* its gate from vdd_logic, so it conducts only while the bit is low and no
* thin-oxide input inverter is needed. The pin must be driven by a logic
* output, because it sinks the latch's discharge (under 30 uA for a few ns)
* on a falling bit. The code is static through a frame. Both latch nodes
* are outputs, trim_bK the bit and trim_nK its complement.
Xmn0a   trim_n0  code0      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; 35 uA at 1.08 V and ss, 5x MP0A
Xmn0b   trim_b0  vdd_logic  code0    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; matches MN0A, 30 pA off at ff 85 C
Xmp0a   trim_n0  trim_b0    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; 6.6 uA at ss, so the pull-down wins
Xmp0b   trim_b0  trim_n0    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; 60 fF line in 30 ns at ss

Xmn1a   trim_n1  code1      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmn1b   trim_b1  vdd_logic  code1    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmp1a   trim_n1  trim_b1    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0
Xmp1b   trim_b1  trim_n1    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0

Xmn2a   trim_n2  code2      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmn2b   trim_b2  vdd_logic  code2    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmp2a   trim_n2  trim_b2    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0
Xmp2b   trim_b2  trim_n2    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0

Xmn3a   trim_n3  code3      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmn3b   trim_b3  vdd_logic  code3    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmp3a   trim_n3  trim_b3    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0
Xmp3b   trim_b3  trim_n3    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0

Xmn4a   trim_n4  code4      vss      vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmn4b   trim_b4  vdd_logic  code4    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ; same as bit 0
Xmp4a   trim_n4  trim_b4    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0
Xmp4b   trim_b4  trim_n4    vdd      vdd  sg13_hv_pmos  w=0.3u  l=4u     ng=1  ; same as bit 0

.ends trim_ctrl
