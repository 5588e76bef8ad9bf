datasheet loop settling testbench
* ==========================================================================
* settle.sp : loop settling in reset after a photocurrent step
* ==========================================================================
.include $ROOT/cells/channel.spice

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* static controls, reset phase
Vpd   pd_s   0  0
Vpre  pre_s  0  0
Vrst  rst_s  0  {vdd_logic}
Vsel  sel_s  0  {vdd_logic}
Rpd   pd_s   pd   1k
Rpre  pre_s  pre  1k
Rrst  rst_s  rst  1k
Rsel  sel_s  sel  1k

* channel, mirrored current returns through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* detector model, step from half the current to the current at 20 us
.param iph = 5n
.param tstep = 20u
Idet  det  0   PWL(0 {iph/2}  {tstep} {iph/2}  {tstep+10n} {iph})
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000
.control
set wr_vecnames
set wr_singlescale
save v(det) i(vcapb)

* one step per final current, one record each
foreach current 5 50 200
  alterparam iph = {$current}n
  reset
  tran 50n 420u
  let imirror = i(vcapb)
  let vdet = v(det)

  * The step is recorded only from a loop that is settled and carries half
  * the current before the step, so a dead or drifting start gives no record.
  let early = (time ge 5u) and (time le 10u)
  let late = (time ge 15u) and (time le 20u)
  let before_early = mean(imirror * early) / mean(early)
  let before = mean(imirror * late) / mean(late)
  let half = {$current}n / 2
  let start_error = abs(before / half - 1)
  let start_drift = abs(before / before_early - 1)
  echo "settle: {$current} nA, $&start_error from half the current, $&start_drift drift before the step"
  if (start_error lt 0.1) and (start_drift lt 1e-3)
    wrdata settle_{$current}na.dat imirror vdet
  else
    echo "settle: loop not settled at half of {$current} nA before the step, no record"
  end
  destroy $curplot
end
.endc
.end
