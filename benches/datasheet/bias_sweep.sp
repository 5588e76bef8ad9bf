datasheet detector bias sweep
* ==========================================================================
* bias_sweep.sp : detector bias and mirrored current, 5 to 200 nA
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

* detector model
Idet  det  0   5n
Rsh   det  0   20Meg
Cdet  det  0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-5 abstol=1e-14
.control
set wr_vecnames
set wr_singlescale
save v(det) i(vcapb)
dc idet 5n 200n 5n

* record for the datasheet plot
let iph = "i-sweep"
let vdet = v(det)
let imirror = i(vcapb)
wrdata bias_sweep.dat vdet imirror

* The bias is printed only where the loop carries the detector current at
* every point of the sweep.
let ratio = imirror / iph
let carried = (vecmin(ratio) gt 0.9) and (vecmax(ratio) lt 1.1)
let mirror_ratio_min = vecmin(ratio)
let mirror_ratio_max = vecmax(ratio)
print mirror_ratio_min mirror_ratio_max
if carried
  let sweep_bias_max_mv = vecmax(vdet) * 1000
  let sweep_bias_min_mv = vecmin(vdet) * 1000
  let sweep_bias_5na_mv = vdet[0] * 1000
  let sweep_bias_100na_mv = vdet[19] * 1000
  let sweep_bias_200na_mv = vdet[39] * 1000
  print sweep_bias_max_mv sweep_bias_min_mv sweep_bias_5na_mv sweep_bias_100na_mv sweep_bias_200na_mv
else
  echo "bias_sweep: the loop does not carry the detector current over the sweep, no figures"
end
.endc
.end
