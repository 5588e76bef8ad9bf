col_buffer testbench

* ==========================================================================
* col_buffer.sp : column buffer gain, linearity, settling, power-down
* ==========================================================================

.options method=gear reltol=1e-4

* Bias unit current, set with --at to follow the reference over corners
.param ibias_unit = 1u

* --------------------------------------------------------------------------
* Supplies and stand-ins
* --------------------------------------------------------------------------

vsupply  vdd         0           {vdd}
vsense   vdd         vdd_buffer  0

* Stand-in for bias_ref, one diode-connected bias unit on an ideal source.
* It stays biased in power-down, which is harder on the block than the
* reference pulling ibias_p to vdd.
xref     ibias_p     ibias_p     vdd  vdd  sg13_hv_pmos w=4u l=4u ng=1
iref     ibias_p     0           {ibias_unit}

* Stand-in for the pd level shifter, 3.3 V levels
vpd      pd_h        0           dc 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)

* Integration capacitor top plate, driven through 1 kOhm
vcap     cap_source  0           dc 0 pwl(0 0 14u 0 14.001u 1.3 17u 1.3 17.001u 0)
rcap     cap_source  cap         1k

* --------------------------------------------------------------------------
* Buffer and column line
* --------------------------------------------------------------------------

xdut     vdd_buffer  0  cap  out  ibias_p  pd_h  col_buffer
cline    out         0           2p

.control
save v(out) v(cap) i(vsense)

* A failed meas keeps its old value, so each one starts from a sentinel of
* 1e9 that the checks below reject.
let vgs_max_v = 1e9
let buf_gain = 1e9
let pd_current = 1e9
let ibuf_average = 1e9
let out_zero = 1e9
let out_rise = 1e9
let out_fall = 1e9

* ------------------------------------------------------------------
* DC transfer
* ------------------------------------------------------------------
dc vcap 0 1.3 0.01
let vgs_all = v(out) - v(cap)
let slope = deriv(v(out))
meas dc vgs_max_v find vgs_all at=1.3
meas dc buf_gain find slope at=0.65
let last = length(v(out)) - 1
let swing = v(out)[last] - v(out)[0]
let line = v(out)[0] + swing * v(cap) / v(cap)[last]
let buf_inl_pct = 100 * vecmax(abs(v(out) - line)) / swing
if swing gt 1
  echo buf_inl_pct = $&buf_inl_pct
end

* ------------------------------------------------------------------
* Power-down, release and two steps
* ------------------------------------------------------------------
tran 1n 20u 0 2n
let ibuf = i(vsense)
meas tran pd_current avg ibuf from=5u to=10u
meas tran ibuf_average avg ibuf from=13u to=14u
if pd_current lt 1
  let pd_current_na = 1e9 * pd_current
  echo pd_current_na = $&pd_current_na
end
if ibuf_average lt 1
  let ibuf_ua = 1e6 * ibuf_average
  echo ibuf_ua = $&ibuf_ua
end

* Settling, last time outside 0.1 % of each step
meas tran out_zero find v(out) at=13.9u
meas tran out_rise find v(out) at=16.9u
meas tran out_fall find v(out) at=19.9u
let step = abs(out_rise - out_zero)
let band = 1e-3 * step
let outside_rise = (abs(v(out) - out_rise) gt band) * (time ge 14u) * (time le 16.9u)
let outside_fall = (abs(v(out) - out_fall) gt band) * (time ge 17u) * (time le 19.9u)
let settle_rise_ns = 1e9 * (vecmax(time * outside_rise) - 14u)
let settle_fall_ns = 1e9 * (vecmax(time * outside_fall) - 17u)
let settle_ns = settle_rise_ns + (settle_fall_ns - settle_rise_ns) * (settle_fall_ns gt settle_rise_ns)
if (step gt 1) and (step lt 2) and (settle_rise_ns gt 0) and (settle_fall_ns gt 0)
  echo settle_rise_ns = $&settle_rise_ns
  echo settle_fall_ns = $&settle_fall_ns
  echo settle_ns = $&settle_ns
end
.endc

.end
