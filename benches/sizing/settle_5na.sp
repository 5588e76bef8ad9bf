sizing deck, loop settling at 5 nA with the core's wiring as capacitors
* ==========================================================================
* settle_5na.sp : half-to-full step at 5 nA on the schematic core
* ==========================================================================
* The schematic core carries no wiring, so the drawn core's wiring on gn and
* gp can be added as two capacitors (cwgn, cwgp, given by --at). The step
* is at 20 us.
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

* wiring of the drawn core
.param cwgn = 0
.param cwgp = 0
Cwgn  xdut.gn  0  {cwgn}
Cwgp  xdut.gp  0  {cwgp}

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
tran 50n 300u
let imirror = i(vcapb)
let vdet = v(det)

* The step is recorded only from a loop that carries half the current
* before it, so a dead or drifting start gives no record.
let early = (time ge 5u) and (time le 10u)
let late = (time ge 15u) and (time le 20u)
let before_early = mean(imirror * early) / mean(early)
let before = mean(imirror * late) / mean(late)
let start_error = abs(before - 2.5n)
let start_drift = abs(before / before_early - 1)
echo "settle_5na: $&before A before the step, $&start_drift drift"
* 10 % plus 0.5 nA, since junction leakage at 85 C adds about 0.3 nA
if (start_error lt 0.75n) and (start_drift lt 1e-3)
  wrdata settle_5na.dat imirror vdet
else
  echo "settle_5na: loop not settled at half of 5 nA before the step, no record"
end
.endc
.end
