datasheet full-well testbench
* ==========================================================================
* full_well.sp : frames from sleep, 5 to 500 nA
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/frame_ctrl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls
Xseq  pd pre rst sel  frame_ctrl  tsleep=5u twake=25u treset=31u tint=8u tsample=2u vlog={vdd_logic}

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

.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000
.control
set wr_vecnames
set wr_singlescale
save v(out) v(rst) v(sel) i(vcapb) v(xdut.cap) v(xdut.pd_h) v(xdut.pre_h)

* one frame from sleep per current, one record each
foreach current 5 100 220 260 300 350 400 450 500
  alter idet dc = {$current}n
  tran 20n 71u
  let iph = 0 * time + @idet[dc]

  * A record is written only where the level shifters have released pd and
  * pre by the end of the frame, so a frame stuck in sleep or wake gives none.
  let ending = time ge 62u
  let pd_end = mean(v(xdut.pd_h) * ending) / mean(ending)
  let pre_end = mean(v(xdut.pre_h) * ending) / mean(ending)
  if (pd_end lt 0.3) and (pre_end lt 0.3)
    wrdata full_well_{$current}na.dat v(out) v(rst) v(sel) i(vcapb) iph v(xdut.cap)
  else
    echo "full_well: pd or pre not released at {$current} nA, no record"
  end
  destroy $curplot
end
.endc
.end
