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

let currents = vector(7)
let currents[0] = 5n
let currents[1] = 20n
let currents[2] = 50n
let currents[3] = 100n
let currents[4] = 150n
let currents[5] = 200n
let currents[6] = 220n

* one frame from sleep per current, one record each
let k = 0
while k < 7
  let current_now = currents[k]
  set current_text = $&current_now
  set record = linearity_{$&k}.dat
  alter idet dc = $current_text
  tran 20n 190u
  let iph = 0 * time + @idet[dc]
  wrdata $record v(out) v(rst) v(sel) i(vcapb) iph
  destroy $curplot
  let k = k + 1
end
.endc
.end
