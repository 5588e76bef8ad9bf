* ==========================================================================
* col_buffer.spice : PMOS source follower column buffer
* ==========================================================================

.subckt col_buffer vdd vss cap out ibias_p pd_h

* Current source, eight bias units
* Separate instances, each the bias unit of the reference, so the ratio to
* the reference diode holds by construction and every unit draws its own
* mismatch, as eight drawn units would.
xmb1  tail  ibias_p  vdd   vdd  sg13_hv_pmos  w=4u   l=4u  ng=1  ; bias unit, 1 uA, gm/ID 6.8 /V, table hv_pmos L=4u
xmb2  tail  ibias_p  vdd   vdd  sg13_hv_pmos  w=4u   l=4u  ng=1  ; bias unit, 1 uA, gm/ID 6.8 /V, table hv_pmos L=4u
xmb3  tail  ibias_p  vdd   vdd  sg13_hv_pmos  w=4u   l=4u  ng=1  ; bias unit, 1 uA, gm/ID 6.8 /V, table hv_pmos L=4u
xmb4  tail  ibias_p  vdd   vdd  sg13_hv_pmos  w=4u   l=4u  ng=1  ; bias unit, 1 uA, gm/ID 6.8 /V, table hv_pmos L=4u
xmb5  tail  ibias_p  vdd   vdd  sg13_hv_pmos  w=4u   l=4u  ng=1  ; bias unit, 1 uA, gm/ID 6.8 /V, table hv_pmos L=4u
xmb6  tail  ibias_p  vdd   vdd  sg13_hv_pmos  w=4u   l=4u  ng=1  ; bias unit, 1 uA, gm/ID 6.8 /V, table hv_pmos L=4u
xmb7  tail  ibias_p  vdd   vdd  sg13_hv_pmos  w=4u   l=4u  ng=1  ; bias unit, 1 uA, gm/ID 6.8 /V, table hv_pmos L=4u
xmb8  tail  ibias_p  vdd   vdd  sg13_hv_pmos  w=4u   l=4u  ng=1  ; bias unit, 1 uA, gm/ID 6.8 /V, table hv_pmos L=4u

* Power-down switch and output park
* The series switch sits on the drain side, because a source-side switch
* would lower the Vsg of the units against the reference diode. A PMOS in
* series conducts while pd_h is low, so it takes pd_h itself and needs no
* inverter.
xms   out   pd_h     tail  vdd  sg13_hv_pmos  w=10u  l=1u  ng=1  ; Vsd 25 mV at 8 uA tt, L=1u for low off leakage
xmz   out   pd_h     vss   vss  sg13_hv_nmos  w=1u   l=1u  ng=1  ; clears 2 pF from 2 V in 27 ns, pA when off

* Follower
xmf   vss   cap      out   out  sg13_hv_pmos  w=40u  l=1u  ng=4  ; gm/ID 13.4 /V at 0.2 uA/um, |Vgs| 0.72 V, own well at out, table hv_pmos L=1u

.ends col_buffer
