level_shift block testbench
* ==========================================================================
* level_shift.sp : delay, output levels and static leakage
* ==========================================================================

.options method=gear reltol=1e-4

.param tedge = 1n

* ---------------------------------------------------------------------------
* Supplies and input
* ---------------------------------------------------------------------------
Vdd      vdd      0    {vdd}
Vlogic   vlogic   0    {vdd_logic}
Vsrc     src      0    pwl(0 0  2u 0  {2u+tedge} {vdd_logic}  4u {vdd_logic}  {4u+tedge} 0)
Rsrc     src      in   1k

Xdut     vdd vlogic 0 in out outb level_shift

* next stage
Cout     out      0    100f
Coutb    outb     0    100f

.control
save v(vdd) v(vlogic) v(in) v(out) v(outb) v(xdut.s1) v(xdut.s2) i(vdd) i(vlogic) i(vsrc)
tran 0.1n 5u

* delay, 50 % points
meas tran vl_v     find v(vlogic) at=1u
meas tran vh_v     find v(vdd)    at=1u
let vl_half        = vl_v/2
let vh_half        = vh_v/2
meas tran t_in_r   when v(in)=vl_half  rise=1
meas tran t_out_r  when v(out)=vh_half rise=1
meas tran t_in_f   when v(in)=vl_half  fall=1
meas tran t_out_f  when v(out)=vh_half fall=1
let delay_rise_ns  = 1e9*(t_out_r - t_in_r)
let delay_fall_ns  = 1e9*(t_out_f - t_in_f)

* The input driver is counted with the supplies, because it carries the
* gate current of the LV input devices.
let isum           = -(i(vdd) + i(vlogic) + i(vsrc))
meas tran leak_lo  avg isum from=1u to=2u
meas tran leak_hi  avg isum from=3u to=4u
let leak_na        = 1e9*max(leak_lo, leak_hi)

* output levels
meas tran out_lo   avg v(out)  from=1u to=2u
meas tran outb_hi  avg v(outb) from=1u to=2u
meas tran out_hi   avg v(out)  from=3u to=4u
meas tran outb_lo  avg v(outb) from=3u to=4u
let low_mv         = 1000*max(out_lo, outb_lo)
let high_mv        = 1000*(vh_v - min(out_hi, outb_hi))

* thin-oxide drain stress
meas tran s1_max   max v(xdut.s1)
meas tran s2_max   max v(xdut.s2)
let lv_drain_max_v = max(s1_max, s2_max)

print delay_rise_ns
print delay_fall_ns
print leak_na
print low_mv
print high_mv
print lv_drain_max_v
.endc

.end
