sizing deck, detector bias against trim code
* ==========================================================================
* trim_step.sp : detector bias at 5, 50 and 200 nA for every trim code
* ==========================================================================
.include $ROOT/cells/channel.spice

* supplies
Vdd    vdd        0  {vdd}
Vlog   vdd_logic  0  {vdd_logic}

* static controls, reset phase
Vpd    pd_s   0  0
Vpre   pre_s  0  0
Vrst   rst_s  0  {vdd_logic}
Vsel   sel_s  0  {vdd_logic}
Rpd    pd_s   pd   1k
Rpre   pre_s  pre  1k
Rrst   rst_s  rst  1k
Rsel   sel_s  sel  1k

* trim code, changed by the control loop
Vcode0 code0_s 0  0
Vcode1 code1_s 0  0
Vcode2 code2_s 0  0
Vcode3 code3_s 0  0
Vcode4 code4_s 0  {vdd_logic}
Rcode0 code0_s code0  1k
Rcode1 code1_s code1  1k
Rcode2 code2_s code2  1k
Rcode3 code3_s code3  1k
Rcode4 code4_s code4  1k

Xdut   vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4 channel
Vcapb  capb 0 0

* detector model and column line
Idet   det  0   50n
Rsh    det  0   20Meg
Cdet   det  0   100f
Cline  out  0   2p

.options method=gear reltol=1e-5 abstol=1e-14
.control
op
let high = v(vdd_logic)

* bias at three currents, from a sweep down from 200 nA at each code
let code = 0
while code lt 32
  set number = $&code
  let level0 = (code % 2) * high
  let level1 = (floor(code / 2) % 2) * high
  let level2 = (floor(code / 4) % 2) * high
  let level3 = (floor(code / 8) % 2) * high
  let level4 = (floor(code / 16) % 2) * high
  alter vcode0 dc = level0
  alter vcode1 dc = level1
  alter vcode2 dc = level2
  alter vcode3 dc = level3
  alter vcode4 dc = level4
  dc idet 200n 5n -5n
  let bias = v(det) * 1000
  let at200 = bias[0]
  let at50 = bias[30]
  let at5 = bias[39]
  echo "code $number bias_5na_mv $&at5 bias_50na_mv $&at50 bias_200na_mv $&at200"
  if $number eq 0
    set first = $&at50
  end
  set last = $&at50
  destroy $curplot
  let code = code + 1
end

* mean step at 50 nA
let trim_step_50na_mv = ($last - $first) / 31
print trim_step_50na_mv
.endc
.end
