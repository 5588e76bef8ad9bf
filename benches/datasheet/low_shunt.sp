datasheet low-shunt detector testbench
* ==========================================================================
* low_shunt.sp : 250 kOhm detector from sleep at 10 and 100 nA
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/frame_ctrl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* ---------------------------------------------------------------------------
* Frame from sleep
* ---------------------------------------------------------------------------

* controls, rst falls at 61 us
Xseq  pd pre rst sel  frame_ctrl  tsleep=5u twake=25u treset=31u tint=8u tsample=2u vlog={vdd_logic}

* channel, mirrored current returns through the charge probe in reset
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* detector model and input probe
.param iph = 10n
Vin   det  dm  0
Idet  dm   0   {iph}
Rsh   dm   0   250k
Cdet  dm   0   100f

* column line
Cline out  0   2p

* ---------------------------------------------------------------------------
* Settled reference
* ---------------------------------------------------------------------------
* A second channel is held in reset from its operating point. The loop's
* last percent takes milliseconds with this shunt, so the settled values
* come from this copy rather than from a longer reset.

* static controls, reset phase
Vpd2   pd2_s   0  0
Vpre2  pre2_s  0  0
Vrst2  rst2_s  0  {vdd_logic}
Vsel2  sel2_s  0  {vdd_logic}
Rpd2   pd2_s   pd2   1k
Rpre2  pre2_s  pre2  1k
Rrst2  rst2_s  rst2  1k
Rsel2  sel2_s  sel2  1k

* channel, detector and column line
Xref   vdd vdd_logic 0 det2 out2 pd2 pre2 rst2 sel2 capb2 code0 code1 code2 code3 code4  channel
Vcapb2 capb2 0 0
Vin2   det2  dm2  0
Idet2  dm2   0   {iph}
Rsh2   dm2   0   250k
Cdet2  dm2   0   100f
Cline2 out2  0   2p

.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000
.control
set wr_vecnames
set wr_singlescale
save v(det) i(vin) i(vcapb) v(det2) i(vin2) i(vcapb2) v(xdut.pd_h) v(xdut.pre_h)

* one frame from sleep per current
foreach current 10 100
  alterparam iph = {$current}n
  reset
  tran 50n 61u
  let iph = {$current}n
  let iin = i(vin)
  let imirror = i(vcapb)
  let vdet = v(det)
  let iin_settled = i(vin2)
  let imirror_settled = i(vcapb2)
  let vdet_settled = v(det2)
  wrdata low_shunt_{$current}na.dat iin imirror vdet iin_settled imirror_settled vdet_settled

  * last 10 us of reset, against the settled copy
  let window = (time ge 51u) and (time le 61u)
  let iin_end = mean(iin * window) / mean(window)
  let imirror_end = mean(imirror * window) / mean(window)
  let vdet_end = mean(vdet * window) / mean(window)
  let iin_dc = mean(iin_settled * window) / mean(window)
  let imirror_dc = mean(imirror_settled * window) / mean(window)
  let vdet_dc = mean(vdet_settled * window) / mean(window)
  let drift = abs(imirror_settled[0] / imirror_dc - 1)
  let pd_end = mean(v(xdut.pd_h) * window) / mean(window)
  let pre_end = mean(v(xdut.pre_h) * window) / mean(window)

  * The figures stand only where the frame is released from sleep and wake,
  * both loops carry their input current with det near zero, and the copy
  * holds still. A dead loop carries neither.
  let released = (pd_end lt 0.3) and (pre_end lt 0.3)
  let carried = (abs(imirror_end / iin_end - 1) lt 0.1) and (abs(imirror_dc / iin_dc - 1) lt 0.1)
  let running = (iin_end gt 0.1 * iph) and (abs(vdet_end) lt 0.1) and (abs(vdet_dc) lt 0.1)
  let still = drift lt 1e-4
  if released and carried and running and still
    let lowshunt_{$current}na_efficiency_pct = iin_end / iph * 100
    let lowshunt_{$current}na_vdet_mv = vdet_end * 1000
    let lowshunt_{$current}na_settled_efficiency_pct = iin_dc / iph * 100
    let lowshunt_{$current}na_settled_vdet_mv = vdet_dc * 1000
    let lowshunt_{$current}na_reset_error_pct = (imirror_end / imirror_dc - 1) * 100
    let lowshunt_{$current}na_settled = abs(lowshunt_{$current}na_reset_error_pct) le 1
    print lowshunt_{$current}na_efficiency_pct lowshunt_{$current}na_vdet_mv
    print lowshunt_{$current}na_settled_efficiency_pct lowshunt_{$current}na_settled_vdet_mv
    print lowshunt_{$current}na_reset_error_pct lowshunt_{$current}na_settled
  else
    echo "low_shunt: no figures at {$current} nA, released $&released, carried $&carried, running $&running, still $&still"
  end
  destroy $curplot
end
.endc
.end
