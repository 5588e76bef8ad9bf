channel start-up testbench
* ==========================================================================
* startup.sp : reference start-up from power-up and from wake, loop start-up
* ==========================================================================
.include $ROOT/cells/channel.spice

* supplies, vdd ramped from zero
Vdd   vdd        0  PWL(0 0 1u {vdd})
Vlog  vdd_logic  0  {vdd_logic}

* controls: awake from power-up, sleep at 60 us, then a frame from 80 us
* with a wake of 25 us and the sequencer's reset, so rst falls at trst
.param tedge = 1n
.param treset = 31u
.param trst = '105u + treset'
Vpd   pd_s   0  PWL(0 0  60u 0  {60u+tedge} {vdd_logic}  80u {vdd_logic}  {80u+tedge} 0)
Vpre  pre_s  0  PWL(0 0  80u 0  {80u+tedge} {vdd_logic}  105u {vdd_logic}  {105u+tedge} 0)
Vrst  rst_s  0  PWL(0 {vdd_logic}  {trst} {vdd_logic}  {trst+tedge} 0)
Vsel  sel_s  0  PWL(0 {vdd_logic}  60u {vdd_logic}  {60u+tedge} 0  80u 0  {80u+tedge} {vdd_logic})
Rpd   pd_s   pd   1k
Rpre  pre_s  pre  1k
Rrst  rst_s  rst  1k
Rsel  sel_s  sel  1k

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* bias unit probe, a copy of the buffer's current source device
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
save i(vprobe) v(det) v(rst) i(vcapb)
* rst falls at trst, 136 us, and the record ends 60 us later
tran 20n 196u
let iprobe = i(vprobe)
wrdata startup.dat iprobe

* detector bias and mirrored current at the end of reset
meas tran t_rst when v(rst)=0.6 fall=1
let t_read = t_rst - 10n
meas tran v_det_reset find v(det) at=$&t_read
meas tran i_mirror_reset find i(vcapb) at=$&t_read

* The held replica presets the mirror at 5 nA, so a frame whose preset or
* det clamp is never released still carries about 5 nA at the end of
* reset. The bias is therefore printed only where the integrated current
* doubles within 10 % when the photocurrent does. Both currents are read
* while Cint integrates, so the share taken by the cap node's own
* capacitance cancels, and junction leakage moves the ratio by under 5 %.
let t_from = t_rst + 1u
let t_to = t_rst + 4u
meas tran i_integrate avg i(vcapb) from=$&t_from to=$&t_to
let t_from = t_rst + 50u
let t_to = t_rst + 55u
meas tran i_integrate_step avg i(vcapb) from=$&t_from to=$&t_to
let carried_ratio = i_mirror_reset / @idet[dc]
let step_ratio = (i_integrate_step - i_integrate) / i_integrate
print carried_ratio step_ratio
if (abs(carried_ratio - 1) lt 0.1) and (abs(step_ratio - 1) lt 0.1)
  let loop_vdet_mv = v_det_reset * 1000
  print loop_vdet_mv
else
  echo "startup: the loop does not carry the detector current, no loop_vdet_mv"
end
.endc
.end
