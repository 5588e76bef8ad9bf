datasheet trim sweep testbench
* ==========================================================================
* trim_sweep.sp : detector bias against trim code at 50 nA
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/datasheet/trim_bits.sp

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

* trim code, swept, bits at 1.2 V levels behind 1 kOhm as the register drives them
Vcode  code  0  16
Xbits  code code0_s code1_s code2_s code3_s code4_s  trim_bits high={vdd_logic}
Rcode0 code0_s code0  1k
Rcode1 code1_s code1  1k
Rcode2 code2_s code2  1k
Rcode3 code3_s code3  1k
Rcode4 code4_s code4  1k

* channel, mirrored current returns through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
Vcapb capb 0 0

* detector model
Idet  det  0   50n
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-5 abstol=1e-14
.control
set wr_vecnames
set wr_singlescale
save v(det) i(vcapb)
dc vcode 0 31 1

* record for the datasheet plot
let code = "v-sweep"
let vdet = v(det)
let imirror = i(vcapb)
let iph = 0 * code + 50n
wrdata trim_sweep.dat vdet imirror iph

* Figures stand only where the loop carries the detector current at every
* code with det near zero, and the bias rises from code 0 to code 31.
let points = length(vdet)
if points eq 32
  let ratio = imirror / iph
  let carried = (vecmin(ratio) gt 0.9) and (vecmax(ratio) lt 1.1)
  let running = vecmax(abs(vdet)) lt 0.1
  let mirror_ratio_min = vecmin(ratio)
  let mirror_ratio_max = vecmax(ratio)
  print mirror_ratio_min mirror_ratio_max
  let rising = vdet[31] gt vdet[0]
  if carried and running and rising
    let trim_bias_code0_mv = vdet[0] * 1000
    let trim_bias_code16_mv = vdet[16] * 1000
    let trim_bias_code31_mv = vdet[31] * 1000
    let trim_sweep_lsb_mv = (vdet[31] - vdet[0]) / 31 * 1000
    let steps = vdet[1,31] - vdet[0,30]
    let trim_sweep_dnl_min_lsb = vecmin(steps) / (trim_sweep_lsb_mv / 1000) - 1
    let trim_sweep_dnl_max_lsb = vecmax(steps) / (trim_sweep_lsb_mv / 1000) - 1
    print trim_bias_code0_mv trim_bias_code16_mv trim_bias_code31_mv
    print trim_sweep_lsb_mv trim_sweep_dnl_min_lsb trim_sweep_dnl_max_lsb
  else
    echo "trim_sweep: no figures, carried $&carried, running $&running, rising $&rising"
  end
else
  echo "trim_sweep: the sweep gave $&points points instead of 32, no figures"
end
.endc
.end
