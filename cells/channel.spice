* ==========================================================================
* channel.spice : CMI column readout channel, top level wiring
* ==========================================================================
* Not a library cell. Benches include it and signoff supplies the blocks.
* The lower plate of the integration capacitor is brought out as cap_b, and
* the bench returns it to vss through its own 0 V source, to read the
* integrated charge.

.subckt channel vdd vdd_logic vss det out pd pre rst sel cap_b
+ code0 code1 code2 code3 code4

* control level shifters
Xls_pd   vdd vdd_logic vss pd  pd_h  pd_hb  level_shift
Xls_pre  vdd vdd_logic vss pre pre_h pre_hb level_shift
Xls_rst  vdd vdd_logic vss rst rst_h rst_hb level_shift
Xls_sel  vdd vdd_logic vss sel sel_h sel_hb level_shift
Xtrim    vdd vdd_logic vss code0 code1 code2 code3 code4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4
+        trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_ctrl

* analog blocks
Xbias    vdd vss pd_h pd_hb ibias_p vcasp gn_rep gp_rep bias_ref
Xclamp   vdd vss det gn gp gn_rep gp_rep pd_h pd_hb pre_h pre_hb pd_clamp
Xcore    vdd vss det cap cap_b gn gp vcasp sel_h rst_h pd_hb trim_b0 trim_b1 trim_b2 trim_b3 trim_b4
+        trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 q cmi_core
Xbuf     vdd vss cap out ibias_p pd_h col_buffer

* well junction of the trim splitters
* Magic extracts no junction between a well and the substrate. The
* splitters' well (56.68 by 43.4 um in the drawn core) is tied to q, whereas
* the other wells on nets that move sit on the cascode sources p1 and p2.
* Its capacitance from ddnwpsub's area and perimeter terms is 126 to 137 fF
* while q sits 2.4 to 3.2 V above vss. Its leakage by the same terms, about
* 20 pA at 85 C, is left out, because both the kit's diode and a plain diode
* with its parameters stall the transient operating point at -20 C.
Cwell_q    q       vss  131f

* estimated wire loads
* The bias lines run the height of the column beside the array, about 1 mm
* of Metal2 at 0.05 fF/um. The core's own wiring comes from its extracted
* layout, so only the short runs from the core's edge to the clamp and the
* buffer are estimated here.
Cw_det     det     vss  20f    ; bump pad and 50 um of Metal2
Cw_cap     cap     vss  30f    ; core to buffer, 100 um of Metal3
Cw_gn      gn      vss   5f    ; core to clamp, 10 um of Metal2
Cw_gp      gp      vss   5f    ; core to clamp, 10 um of Metal2
Cw_gnrep   gn_rep  vss  50f    ; bias block to clamp, 1 mm
Cw_gprep   gp_rep  vss  50f    ; bias block to clamp, 1 mm
Cw_vcasp   vcasp   vss  50f    ; bias block to core, 1 mm
Cw_ibias   ibias_p vss  50f    ; bias block to buffer, 1 mm
Cw_pdh     pd_h    vss  50f    ; control lines along the column
Cw_pdhb    pd_hb   vss  50f
Cw_preh    pre_h   vss  50f
Cw_prehb   pre_hb  vss  50f
Cw_rsth    rst_h   vss  20f    ; reset and select stay near the core
Cw_selh    sel_h   vss  20f
Cw_trim0   trim_b0 vss  10f    ; trim shifters beside the core, 30 um of Metal2
Cw_trim1   trim_b1 vss  10f
Cw_trim2   trim_b2 vss  10f
Cw_trim3   trim_b3 vss  10f
Cw_trim4   trim_b4 vss  10f
Cw_trimn0  trim_n0 vss  10f
Cw_trimn1  trim_n1 vss  10f
Cw_trimn2  trim_n2 vss  10f
Cw_trimn3  trim_n3 vss  10f
Cw_trimn4  trim_n4 vss  10f

.ends channel
