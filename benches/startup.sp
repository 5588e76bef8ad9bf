channel start-up testbench
* ==========================================================================
* startup.sp : reference start-up from power-up and from wake, loop start-up
* ==========================================================================
.include $ROOT/cells/channel.spice

* supplies, vdd ramped from zero
Vdd   vdd        0  PWL(0 0 1u {vdd})
Vlog  vdd_logic  0  {vdd_logic}

* controls: awake from power-up, sleep at 60 us, then a frame from 80 us
* (wake 25 us, reset 150 us, rst falls at 255 us)
.param tedge = 1n
Vpd   pd_s   0  PWL(0 0  60u 0  {60u+tedge} {vdd_logic}  80u {vdd_logic}  {80u+tedge} 0)
Vpre  pre_s  0  PWL(0 0  80u 0  {80u+tedge} {vdd_logic}  105u {vdd_logic}  {105u+tedge} 0)
Vrst  rst_s  0  PWL(0 {vdd_logic}  255u {vdd_logic}  {255u+tedge} 0)
Vsel  sel_s  0  PWL(0 {vdd_logic}  60u {vdd_logic}  {60u+tedge} 0  80u 0  {80u+tedge} {vdd_logic})
Rpd   pd_s   pd   1k
Rpre  pre_s  pre  1k
Rrst  rst_s  rst  1k
Rsel  sel_s  sel  1k

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb  channel
Vcapb capb 0 0

* bias unit probe, a copy of the buffer's current source device
Xprobe iprobe xdut.ibias_p vdd vdd sg13_hv_pmos w=4u l=4u ng=1
Vprobe iprobe 0 1.5

* detector model
Idet  det  0   5n
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000
.control
set wr_vecnames
set wr_singlescale
save i(vprobe) v(det) v(rst) i(vcapb)
tran 20n 256u
let iprobe = i(vprobe)
wrdata startup.dat iprobe

* detector bias and mirrored current at the end of reset
meas tran t_rst when v(rst)=0.6 fall=1
let t_read = t_rst - 10n
meas tran v_det_reset find v(det) at=$&t_read
meas tran i_mirror_reset find i(vcapb) at=$&t_read

* The bias is printed only where the loop carries the detector current.
* The window is 10 %, because junction leakage at 85 C adds about 0.3 nA
* to the mirrored current at 5 nA.
let carried_ratio = i_mirror_reset / @idet[dc]
print carried_ratio
if abs(carried_ratio - 1) lt 0.1
  let loop_vdet_mv = v_det_reset * 1000
  print loop_vdet_mv
else
  echo "startup: the loop does not carry the detector current at the end of reset, no loop_vdet_mv"
end
.endc
.end
