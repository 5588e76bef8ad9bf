datasheet trimmed low-shunt testbench
* ==========================================================================
* trimmed_shunt.sp : settled low-shunt efficiency at one trim code
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/datasheet/trim_bits.sp

* the reset code unless set with --at trim_code=N
.param trim_code = 16
.param rsh = 250k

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

* trim code, bits at 1.2 V levels behind 1 kOhm as the register drives them
Vcode  code  0  {trim_code}
Xbits  code code0_s code1_s code2_s code3_s code4_s  trim_bits high={vdd_logic}
Rcode0 code0_s code0  1k
Rcode1 code1_s code1  1k
Rcode2 code2_s code2  1k
Rcode3 code3_s code3  1k
Rcode4 code4_s code4  1k

* channel, mirrored current returns through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4  channel
Vcapb capb 0 0

* detector model and input probe
Vin   det  dm  0
Idet  dm   0   100n
Rsh   dm   0   {rsh}
Cdet  dm   0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-5 abstol=1e-14
.control
set wr_vecnames
set wr_singlescale
save v(det) i(vin) i(vcapb) v(code)

* Each shunt is swept down from 200 nA, so every point starts from a
* running loop. The input resistance is the slope of det against the input
* current, 1 nA either side of the point.
foreach kohm 250 1000
  alterparam rsh = {$kohm}k
  reset
  dc idet 200n 9n -1n
  let iph = "i-sweep"
  let iin = i(vin)
  let imirror = i(vcapb)
  let vdet = v(det)
  let shunt_{$kohm}k_code = v(code)[0]
  wrdata trimmed_shunt_{$kohm}k.dat iin imirror vdet

  let points = length(vdet)
  if points eq 192
    let carried = (vecmin(imirror / iin) gt 0.9) and (vecmax(imirror / iin) lt 1.1)
    let running = (vecmin(iin / iph) gt 0.1) and (vecmax(abs(vdet)) lt 0.1)
    let on_grid = (abs(iph[190] - 10n) lt 1p) and (abs(iph[100] - 100n) lt 1p)
    if carried and running and on_grid
      print shunt_{$kohm}k_code
      let shunt_{$kohm}k_10na_efficiency_pct = iin[190] / iph[190] * 100
      let shunt_{$kohm}k_10na_vdet_mv = vdet[190] * 1000
      let shunt_{$kohm}k_10na_rin_kohm = -(vdet[189] - vdet[191]) / (iin[189] - iin[191]) / 1000
      let shunt_{$kohm}k_100na_efficiency_pct = iin[100] / iph[100] * 100
      let shunt_{$kohm}k_100na_vdet_mv = vdet[100] * 1000
      let shunt_{$kohm}k_100na_rin_kohm = -(vdet[99] - vdet[101]) / (iin[99] - iin[101]) / 1000
      print shunt_{$kohm}k_10na_efficiency_pct shunt_{$kohm}k_10na_vdet_mv shunt_{$kohm}k_10na_rin_kohm
      print shunt_{$kohm}k_100na_efficiency_pct shunt_{$kohm}k_100na_vdet_mv shunt_{$kohm}k_100na_rin_kohm
    else
      echo "trimmed_shunt: no figures at {$kohm} kOhm, carried $&carried, running $&running, on grid $&on_grid"
    end
  else
    echo "trimmed_shunt: the sweep at {$kohm} kOhm gave $&points points instead of 192, no figures"
  end
  destroy $curplot
end
.endc
.end
