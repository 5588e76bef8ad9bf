* ==========================================================================
* frame_ctrl.sp : bench sequencer, one frame of 1.2 V controls
* ==========================================================================
* The frame and linearity benches take their controls from the sequencer's
* RTL. The other benches keep this fixed sequence at the same phase
* lengths, because the clock's edges make a frame about four times slower
* to simulate, and some of them hold a phase or move an edge. Each control
* comes from an ideal 1.2 V level source with 1 ns edges through 1 kOhm.
* Times are from the start of the transient.

.subckt frame_ctrl pd pre rst sel
+ tsleep=5u twake=25u treset=31u tint=8u tsample=2u vlog=1.2

.param tedge = 1n
.param t1 = 'tsleep'
.param t2 = 'tsleep + twake'
.param t3 = 'tsleep + twake + treset'
.param t4 = 'tsleep + twake + treset + tint'

* sleep, wake, reset, integrate, sample
Vpd   pd_s   0  PWL(0 {vlog}  {t1} {vlog}  {t1+tedge} 0)
Vpre  pre_s  0  PWL(0 0       {t1} 0       {t1+tedge} {vlog}  {t2} {vlog}  {t2+tedge} 0)
Vrst  rst_s  0  PWL(0 {vlog}  {t3} {vlog}  {t3+tedge} 0)
Vsel  sel_s  0  PWL(0 0       {t1} 0       {t1+tedge} {vlog}  {t4} {vlog}  {t4+tedge} 0)

* source impedance
Rpd   pd_s   pd   1k
Rpre  pre_s  pre  1k
Rrst  rst_s  rst  1k
Rsel  sel_s  sel  1k

.ends frame_ctrl
