* ==========================================================================
* core_sweeps.ctl : closed-loop sweeps of the core deck
* ==========================================================================
* detector bias and loop gates
dc idet @BIAS_SWEEP@
wrdata bias.dat v(det) v(gn) v(gp) i(vcap)
destroy $curplot

* output current against photocurrent at each cap level
foreach level @MIRROR_LEVELS@
  alter vcap dc = $level
  dc idet @MIRROR_SWEEP@
  let level_v = 0 * v(det) + $level
  wrdata mirror_{$level}.dat i(vcap) v(det) level_v
  destroy $curplot
end

* detector bias and loop gates at each trim code
foreach code @TRIM_CODES@
  alter vcode dc = $code
  dc idet @BIAS_SWEEP@
  wrdata bias_code{$code}.dat v(det) v(gn) v(gp) i(vcap)
  destroy $curplot
end
