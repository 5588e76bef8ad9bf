bias_ref block testbench
* ==========================================================================
* bias_ref.sp : reference current, start-up, cascode bias and replica
* ==========================================================================

.options method=gear reltol=1e-4 itl1=1000

.param tpd   = 10u
.param tedge = 1n
.param tramp = 1u

* ---------------------------------------------------------------------------
* Wake from power-down (instance a)
* ---------------------------------------------------------------------------
Vsup_a    vdd_a     0          {vdd}
Vidd_a    vdd_a     vdd_dut_a  0
Vpdh_a    pd_h_a    0          pwl(0 {vdd}  {tpd} {vdd}  {tpd+tedge} 0)
Vpdhb_a   pd_hb_a   0          pwl(0 0      {tpd} 0      {tpd+tedge} {vdd})
Xa        vdd_dut_a 0 pd_h_a pd_hb_a ibias_a vcasp_a gn_rep_a gp_rep_a bias_ref

* bias unit into vdd/2
Vmid_a    mid_a     0          {vdd/2}
Vunit_a   unit_a    mid_a      0
Xunit_a   unit_a    ibias_a    vdd_a  vdd_a  sg13_hv_pmos  w=4u   l=4u  ng=1

* stand-in for col_buffer, eight bias units
Xbuf_a    mid_a     ibias_a    vdd_a  vdd_a  sg13_hv_pmos  w=32u  l=4u  ng=8

* stand-ins for the cascode gates of the core and, through pd_clamp, its mirror gates
* MP3, MP4 and MP6 are 86 unit fingers, about 220 um2 of gate on vcasp, and
* the drawn core adds about 0.14 pF of wiring on each of vcasp and gp.
Ccas_a    vcasp_a   vdd_a      0.6p
Cgp_a     gp_rep_a  vdd_a      0.6p
Cgn_a     gn_rep_a  0          0.35p

* ---------------------------------------------------------------------------
* Supply ramp with pd_h low (instance c)
* ---------------------------------------------------------------------------
Vsup_c    vdd_c     0          pwl(0 0  {tramp} {vdd})
Vidd_c    vdd_c     vdd_dut_c  0
Vpdh_c    pd_h_c    0          0
Xc        vdd_dut_c 0 pd_h_c vdd_c ibias_c vcasp_c gn_rep_c gp_rep_c bias_ref

Emid_c    mid_c     0          vdd_c  0  0.5
Vunit_c   unit_c    mid_c      0
Xunit_c   unit_c    ibias_c    vdd_c  vdd_c  sg13_hv_pmos  w=4u   l=4u  ng=1
Xbuf_c    mid_c     ibias_c    vdd_c  vdd_c  sg13_hv_pmos  w=32u  l=4u  ng=8
Ccas_c    vcasp_c   vdd_c      0.6p
Cgp_c     gp_rep_c  vdd_c      0.6p
Cgn_c     gn_rep_c  0          0.35p

* ---------------------------------------------------------------------------
* Operating point against stand-ins of the core (instance b)
* ---------------------------------------------------------------------------
Vsup_b    vdd_b     0          {vdd}
Vpdh_b    pd_h_b    0          0
Vpdhb_b   pd_hb_b   0          {vdd}
Xb        vdd_b 0 pd_h_b pd_hb_b ibias_b vcasp_b gn_rep_b gp_rep_b bias_ref

* MP1 and MP3 at the two ends of the photocurrent range
Xmp1_lo   p1_lo     gp_lo      vdd_b  vdd_b  sg13_hv_pmos  w=51u  l=1.5u ng=30
Xmp3_lo   gp_lo     vcasp_b    p1_lo  vdd_b  sg13_hv_pmos  w=51u  l=1.5u ng=30
Isink_lo  gp_lo     0          5n
Xmp1_hi   p1_hi     gp_hi      vdd_b  vdd_b  sg13_hv_pmos  w=51u  l=1.5u ng=30
Xmp3_hi   gp_hi     vcasp_b    p1_hi  vdd_b  sg13_hv_pmos  w=51u  l=1.5u ng=30
Isink_hi  gp_hi     0          220n

* MN2 at 5 nA, A = 26/30
Xmn2      gn_st     gn_st      0      0      sg13_hv_nmos  w=10u  l=10u  ng=4
Isrc_n    0         gn_st      4.33n

* The reference has a second, zero-current solution, so the operating point
* is pointed at the running one.
.nodeset v(xb.vn)=0.5 v(ibias_b)={vdd-0.9} v(xb.kick)={vdd}

.control

* ---------------------------------------------------------------------------
* Cascode bias and replica accuracy
* ---------------------------------------------------------------------------
op
let vdd_v              = v(vdd_b)
let running            = (vdd_v - v(ibias_b)) gt 0.5

* A failed operating point falls back to a transient one, which leaves the
* 5 nA stand-ins unsettled, so every stand-in current is checked.
let i_lo               = abs(@n.xmp1_lo.nsg13_hv_pmos[ids])/5n - 1
let i_hi               = abs(@n.xmp1_hi.nsg13_hv_pmos[ids])/220n - 1
let i_n                = abs(@n.xmn2.nsg13_hv_nmos[ids])/4.33n - 1
let settled            = (abs(i_lo) lt 0.01) and (abs(i_hi) lt 0.01) and (abs(i_n) lt 0.01)

let sd1_lo             = vdd_v - v(p1_lo)
let sd1_hi             = vdd_v - v(p1_hi)
let sd3_lo             = v(p1_lo) - v(gp_lo)
let sd3_hi             = v(p1_hi) - v(gp_hi)
let m3_lo              = sd3_lo - @n.xmp3_lo.nsg13_hv_pmos[vdss]
let m3_hi              = sd3_hi - @n.xmp3_hi.nsg13_hv_pmos[vdss]
let m1_lo              = sd1_lo - @n.xmp1_lo.nsg13_hv_pmos[vdss]
let m1_hi              = sd1_hi - @n.xmp1_hi.nsg13_hv_pmos[vdss]
let vcasp_drop_v       = vdd_v - v(vcasp_b)
let mp1_vsd_min_v      = min(sd1_lo, sd1_hi)
let mp1_vsd_max_v      = max(sd1_lo, sd1_hi)
let mp3_sat_margin_mv  = 1000*min(m3_lo, m3_hi)
let mp1_sat_margin_mv  = 1000*min(m1_lo, m1_hi)
let gn_rep_err_mv      = 1000*(v(gn_rep_b) - v(gn_st))
let gp_rep_err_mv      = 1000*(v(gp_rep_b) - v(gp_lo))
let irep_ua            = 1e6*(@n.xb.xmnsp.nsg13_hv_nmos[ids] + abs(@n.xb.xmpsn.nsg13_hv_pmos[ids]))
if running and settled
  echo "vcasp_drop_v = $&vcasp_drop_v"
  echo "mp1_vsd_min_v = $&mp1_vsd_min_v"
  echo "mp1_vsd_max_v = $&mp1_vsd_max_v"
  echo "mp3_sat_margin_mv = $&mp3_sat_margin_mv"
  echo "mp1_sat_margin_mv = $&mp1_sat_margin_mv"
  echo "gn_rep_err_mv = $&gn_rep_err_mv"
  echo "gp_rep_err_mv = $&gp_rep_err_mv"
  echo "irep_ua = $&irep_ua"
end

* ---------------------------------------------------------------------------
* Wake, supply ramp, supply current
* ---------------------------------------------------------------------------
save i(vidd_a) i(vunit_a) v(gn_rep_a) v(gp_rep_a) v(vcasp_a) i(vidd_c) i(vunit_c)
tran 10n 70u

meas tran ia_end avg i(vunit_a) from=65u to=70u
meas tran ic_end avg i(vunit_c) from=65u to=70u
meas tran gn_end avg v(gn_rep_a) from=65u to=70u
meas tran gp_end avg v(gp_rep_a) from=65u to=70u
meas tran vc_end avg v(vcasp_a)  from=65u to=70u
meas tran iq     avg i(vidd_a)  from=65u to=70u
meas tran ipd    avg i(vidd_a)  from=5u  to=10u

let err_a              = abs(i(vunit_a)/ia_end - 1) - 0.01
let err_c              = abs(i(vunit_c)/ic_end - 1) - 0.01
let err_r              = max(abs(v(gn_rep_a) - gn_end), abs(v(gp_rep_a) - gp_end)) - 0.01
let err_v              = abs(v(vcasp_a) - vc_end) - 0.01
let t_a                = -1
let t_c                = -1
let t_r                = -1
let t_v                = -1
meas tran t_a when err_a=0 fall=last
meas tran t_c when err_c=0 fall=last
meas tran t_r when err_r=0 fall=last
meas tran t_v when err_v=0 fall=last

let iref_ua            = 1e6*ia_end
let iq_ua              = 1e6*iq
let pd_current_na      = 1e9*ipd
echo "iref_ua = $&iref_ua"
echo "iq_ua = $&iq_ua"
echo "pd_current_na = $&pd_current_na"
if t_a gt 0
  let startup_wake_us = 1e6*(t_a - 10u)
  echo "startup_wake_us = $&startup_wake_us"
end
if t_c gt 0
  let startup_pwr_us = 1e6*t_c
  echo "startup_pwr_us = $&startup_pwr_us"
end
if (t_a gt 0) and (t_c gt 0)
  let startup_us = max(startup_wake_us, startup_pwr_us)
  echo "startup_us = $&startup_us"
end
if t_r gt 0
  let rep_settle_us = 1e6*(t_r - 10u)
  echo "rep_settle_us = $&rep_settle_us"
end
if t_v gt 0
  let vcasp_settle_us = 1e6*(t_v - 10u)
  echo "vcasp_settle_us = $&vcasp_settle_us"
end

.endc

.end
