datasheet wake to integration testbench
* ==========================================================================
* integration_start.sp : wake to a settled loop at 5 and 100 nA
* ==========================================================================
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/frame_ctrl.sp

* supplies
Vdd   vdd        0  {vdd}
Vlog  vdd_logic  0  {vdd_logic}

* controls, pd released at 5 us and a 600 us reset, so rst falls at 630 us
Xseq  pd pre rst sel  frame_ctrl  tsleep=5u twake=25u treset=600u tint=8u tsample=2u vlog={vdd_logic}

* channel, mirrored current returns through the charge probe in reset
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
save v(pd) v(pre) v(rst) v(det) i(vcapb) v(xdut.pd_h) v(xdut.pre_h)

* one frame from sleep per current, read up to the fall of rst
foreach current 5 100
  alter idet dc = {$current}n
  tran 50n 630u
  let imirror = i(vcapb)
  let vdet = v(det)

  * A record is written only where the level shifters have released pd and
  * pre by the end of reset, so a frame stuck in sleep or wake gives none.
  let ending = time ge 620u
  let pd_end = mean(v(xdut.pd_h) * ending) / mean(ending)
  let pre_end = mean(v(xdut.pre_h) * ending) / mean(ending)
  if (pd_end lt 0.3) and (pre_end lt 0.3)
    wrdata integration_start_{$current}na.dat v(pd) v(pre) v(rst) imirror vdet
  else
    echo "integration_start: pd or pre not released at {$current} nA, no record"
  end
  destroy $curplot
end
.endc
.end
