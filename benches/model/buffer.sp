model buffer testbench
* ==========================================================================
* buffer.sp : column buffer DC curve on its own reference
* ==========================================================================
.include @HEADER@
.include @NETLIST@

* supplies, buffer awake
Vdd    vdd    0  {vdd}
Vpdh   pdh    0  0
Vpdhb  pdhb   0  {vdd}

Xbias  vdd 0 pdh pdhb ibias vcasp gnrep gprep bias_ref
Xbuf   vdd 0 cap out ibias pdh col_buffer
Cline  out 0 @LINE_LOAD@
Vcap   cap 0 0

.nodeset v(xbias.vn)=0.5 v(ibias)={vdd-0.9} v(xbias.kick)={vdd}

.options reltol=1e-6 abstol=1e-14 vntol=1e-9 itl1=1000
.control
set wr_vecnames
set wr_singlescale
dc vcap @LEVEL_SWEEP@
let supply = -i(vdd)
wrdata buffer.dat v(out) supply
.endc
.end
