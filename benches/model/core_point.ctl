* ==========================================================================
* core_point.ctl : gn-held runs at one photocurrent
* ==========================================================================
* @CURRENT@ A, gn held at its closed-loop level
* The hold carries A I - I(MN2): a photocurrent step gives A, a gn step with
* det free gives -gm2, and with det held as well A gm1 - gm2.
alter idet dc = @CURRENT@
alter vhold dc = @GN@
alter vdet dc = @DET@
alter rdet = 1e15
alter rhold = 1
dc idet @CURRENT_SWEEP@
wrdata gain_@CURRENT@.dat i(vhold) v(det)
destroy $curplot
dc vhold @GATE_SWEEP@
wrdata free_@CURRENT@.dat i(vhold) v(det)
destroy $curplot
alter rdet = 1
dc vhold @GATE_SWEEP@
wrdata held_@CURRENT@.dat i(vhold) v(det)
destroy $curplot
