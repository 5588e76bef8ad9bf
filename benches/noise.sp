channel read noise testbench
* ==========================================================================
* noise.sp : read noise estimate at 5 nA from .noise plus kTC
* ==========================================================================
* ngspice has no periodic noise analysis, so the mirrored current's noise is
* taken from .noise in the reset state and weighted by the integration
* window. kTC is added from Cint measured in the same deck, and the column
* buffer's own noise on the 2 pF line from a copy of the buffer whose gate is
* held by a noiseless source.
.include $ROOT/cells/channel.spice

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls: reset state at the operating point, rst opens at 10 us
.param tedge = 1n
Vpd   pd_s   0  0
Vpre  pre_s  0  0
Vrst  rst_s  0  PWL(0 {vdd_logic}  10u {vdd_logic}  {10u+tedge} 0)
Vsel  sel_s  0  {vdd_logic}
Rpd   pd_s   pd   1k
Rpre  pre_s  pre  1k
Rrst  rst_s  rst  1k
Rsel  sel_s  sel  1k

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
.include $ROOT/benches/lib/trim_code.sp
Vcapb capb 0 0

* noiseless current probe, 1 V per uA
Hprobe nz 0 vcapb 1e6

* detector model, its own noise left out
Idet  det  0   dc 5n ac 1
Rsh   det  0   20Meg noisy=0
Cdet  det  0   100f

* column line
Cline out  0   2p

* buffer copy on the channel's bias line, gate at mid swing
Xbufcopy vdd 0 gcopy outcopy xdut.ibias_p xdut.pd_h col_buffer
Vgcopy   gcopy 0 dc 0.6 ac 1
Clcopy   outcopy 0 2p

.options method=gear reltol=1e-4 abstol=1e-15 itl1=1000
.control
set wr_vecnames
set wr_singlescale

* mirrored current noise
noise v(nz) idet dec 20 1 100meg
setplot noise1
wrdata noise.dat onoise_spectrum
destroy noise1 noise2

* buffer noise, total over the band
noise v(outcopy) vgcopy dec 20 1 1g
let buffer_v = onoise_total
set buffer_text = $&buffer_v

* Cint from charge over swing
save i(vcapb) v(xdut.cap)
tran 20n 50u
meas tran q_int integ i(vcapb) from=10.1u to=50u
meas tran v_from find v(xdut.cap) at=10.1u
meas tran v_to find v(xdut.cap) at=50u
let c_now = q_int / (v_to - v_from)
set c_text = $&c_now
setplot new
let index = vector(1)
let cint = vector(1)
let buffer_noise_v = vector(1)
setscale index
let cint[0] = $c_text
let buffer_noise_v[0] = $buffer_text
wrdata cint.dat cint buffer_noise_v
echo "note: read noise is an estimate from .noise plus kTC, not a transient noise run"
.endc
.end
