channel start-up testbench
* ==========================================================================
* startup.sp : reference start-up from power-up and from sleep, loop start-up
* ==========================================================================
.include $ROOT/cells/channel.spice

* supplies, vdd_up ramped from zero for the power-up channel
Vdd   vdd        0  {vdd}
Vup   vdd_up     0  PWL(0 0 1u {vdd})
Vlog  vdd_logic  0  {vdd_logic}

* The power-up channel Xup is awake from the supply ramp and sleeps from
* 60 us. Xdut starts from the sleep operating point, as after a long
* power-down, and wakes at 80 us with a wake of 25 us and the sequencer's
* reset, so rst falls at trst.
.param tedge = 1n
.param treset = 31u
.param trst = '105u + treset'
Vpdup pdup_s 0  PWL(0 0  60u 0  {60u+tedge} {vdd_logic})
Vpd   pd_s   0  PWL(0 {vdd_logic}  80u {vdd_logic}  {80u+tedge} 0)
Vpre  pre_s  0  PWL(0 0  80u 0  {80u+tedge} {vdd_logic}  105u {vdd_logic}  {105u+tedge} 0)
Vrst  rst_s  0  PWL(0 {vdd_logic}  {trst} {vdd_logic}  {trst+tedge} 0)
Vsel  sel_s  0  PWL(0 0  80u 0  {80u+tedge} {vdd_logic})
Vselup selup_s 0 PWL(0 {vdd_logic}  60u {vdd_logic}  {60u+tedge} 0)
Vnone none_s 0  0
Rpdup pdup_s pdup 1k
Rpd   pd_s   pd   1k
Rpre  pre_s  pre  1k
Rrst  rst_s  rst  1k
Rsel  sel_s  sel  1k
Rselup selup_s selup 1k
Rnone none_s none 1k

* channels, capacitor return through the charge probe
Xup   vdd_up vdd_logic 0 detup outup pdup none rst selup capbup code0 code1 code2 code3 code4  channel
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0
Vcapbu capbup 0 0
Idetup detup 0 5n
Rshup detup 0 20Meg
Cdetup detup 0 100f
Clineup outup 0 2p

* bias unit probes, copies of the buffer's current source device
Xprobeu iprobeu xup.ibias_p vdd_up vdd_up sg13_hv_pmos w=4u l=4u ng=1
Vprobeu iprobeu 0 1.5
Xprobe iprobe xdut.ibias_p vdd vdd sg13_hv_pmos w=4u l=4u ng=1
Vprobe iprobe 0 1.5

* detector model, 5 nA with a second 5 nA added 5 us after rst falls
Idet  det  0   5n
Istep det  0   PWL(0 0  {trst+5u} 0  {trst+5u+10n} 5n)
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000
.control
set wr_vecnames
set wr_singlescale
save i(vprobe) i(vprobeu) v(det) v(rst) i(vcapb) @istep[current]
* rst falls at trst, 136 us, and the record ends 60 us later
tran 20n 196u

* one probe record: the power-up channel to 70 us, then the woken one
let from_wake = time ge 70u
let iprobe = i(vprobeu) * (1 - from_wake) + i(vprobe) * from_wake
wrdata startup.dat iprobe

* detector bias and mirrored current at the end of reset
meas tran t_rst when v(rst)=0.6 fall=1
let t_read = t_rst - 10n
meas tran v_det_reset find v(det) at=$&t_read
meas tran i_mirror_reset find i(vcapb) at=$&t_read

* The held replica presets the mirror at 5 nA, so a frame whose preset or
* det clamp is never released still carries about 5 nA at the end of
* reset. The bias is therefore printed only where the mirror carries the
* photocurrent at the end of reset within 10 % and 1 nA, as in the loop
* bench, and where the integrated current rises by the 5 nA step within
* 10 %. The rise is read while Cint integrates, so an offset of the
* mirrored current cancels, and the cap node's own capacitance takes about
* 4 % of it.
let t_from = t_rst + 1u
let t_to = t_rst + 4u
meas tran i_integrate avg i(vcapb) from=$&t_from to=$&t_to
let t_from = t_rst + 50u
let t_to = t_rst + 55u
meas tran i_integrate_step avg i(vcapb) from=$&t_from to=$&t_to
meas tran step find @istep[current] at=$&t_to
let photo = @idet[dc]
let carried_ratio = i_mirror_reset / photo
let step_ratio = (i_integrate_step - i_integrate) / step
print carried_ratio step_ratio
let carried_error = abs(i_mirror_reset - photo) - (0.1 * photo + 1n)
if (carried_error lt 0) and (abs(step_ratio - 1) lt 0.1)
  let loop_vdet_mv = v_det_reset * 1000
  print loop_vdet_mv
else
  echo "startup: the loop does not carry the detector current, no loop_vdet_mv"
end
.endc
.end
