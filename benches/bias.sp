channel detector bias testbench
* ==========================================================================
* bias.sp : detector bias over photocurrent, 5 to 200 nA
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

* channel, capacitor return through the charge probe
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
save v(det) i(vcapb)
dc idet 5n 200n 5n
let vdet_hi = vecmax(v(det))
let vdet_lo = vecmin(v(det))
let vdet_max_mv = vdet_hi * 1000
let vdet_min_mv = vdet_lo * 1000

* A det clamp left on takes the photocurrent past the loop, so the bias is
* printed only where the mirror carries the photocurrent at every point of
* the sweep, within 10 % plus 1 nA of junction leakage. The output copy
* MP5 against MP1 alone has a sigma of 2.3 % in mismatch at slow.
let mirrored = i(vcapb)
let points = length(mirrored)
let photo = (vector(40) + 1) * 5n
if points eq 40
  let carried_error = abs(mirrored - photo) - (0.1 * photo + 1n)
  let carried_worst = vecmax(carried_error)
  echo "bias: worst carried error $&carried_worst A beyond the window"
  if carried_worst lt 0
    print vdet_max_mv vdet_min_mv
  else
    echo "bias: the loop does not carry the photocurrent, no vdet_max_mv or vdet_min_mv"
  end
else
  echo "bias: the sweep gave $&points points instead of 40, no figures"
end
.endc
.end
