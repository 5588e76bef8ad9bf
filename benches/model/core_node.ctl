* ==========================================================================
* core_node.ctl : cap node capacitance at the frame current
* ==========================================================================
alter idet dc = @FRAME_CURRENT@
alter vhold dc = @GN@
alter rdet = 1e15
alter rhold = 1
foreach level @AC_LEVELS@
  alter vcap dc = $level
  ac lin 1 @AC_FREQUENCY@ @AC_FREQUENCY@
  let node_imag = imag(i(vcap))
  let cint_imag = imag(i(vcapb))
  let level_v = 0 * node_imag + $level
  wrdata cap_{$level}.dat node_imag cint_imag level_v
  destroy $curplot
end
