channel linearity testbench
* ==========================================================================
* linearity.sp : frames from sleep at seven currents, 5 to 220 nA
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/frame_ctrl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls
Xseq  pd pre rst sel  frame_ctrl  tsleep=5u twake=25u treset=150u tint=8u tsample=2u vlog={vdd_logic}

* channel, capacitor return through the charge probe
Xdut  vdd vdd_logic 0 det out pd pre rst sel capb  channel
Vcapb capb 0 0

* detector model and input probe
Vin   det  dm  0
Idet  dm   0   5n
Rsh   dm   0   20Meg
Cdet  dm   0   100f

* column line
Cline out  0   2p

.options method=gear reltol=1e-4 itl1=1000
.control
set wr_vecnames
set wr_singlescale
save v(out) v(rst) v(sel) i(vcapb)

* results, one row per current
setplot new
set results = $curplot
let iph = vector(7)
let vstep = vector(7)
let qint = vector(7)
setscale iph
let currents = vector(7)
let currents[0] = 5n
let currents[1] = 20n
let currents[2] = 50n
let currents[3] = 100n
let currents[4] = 150n
let currents[5] = 200n
let currents[6] = 220n

* one frame from sleep per current
let k = 0
while k < 7
  let current_now = currents[k]
  set current_text = $&current_now
  alter idet dc = $current_text
  tran 20n 190u
  meas tran t_rst when v(rst)=0.6 fall=1
  meas tran t_sel when v(sel)=0.6 fall=1
  let t_start = t_rst + 100n
  let t_end = 190u - 10n
  meas tran v_start find v(out) at=$&t_start
  meas tran v_end find v(out) at=$&t_end
  meas tran q_window integ i(vcapb) from=$&t_rst to=$&t_sel
  let step_now = v_end - v_start
  set step_text = $&step_now
  set charge_text = $&q_window
  destroy $curplot
  setplot $results
  let iph[k] = $current_text
  let vstep[k] = $step_text
  let qint[k] = $charge_text
  let k = k + 1
end

print iph vstep qint
wrdata linearity.dat vstep qint
.endc
.end
