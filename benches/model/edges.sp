model switch edges testbench
* ==========================================================================
* edges.sp : opening of the reset and select switches from the control inputs
* ==========================================================================
.include @HEADER@
.include @NETLIST@

* supplies and static controls at 3.3 V levels
Vdd    vdd        0  {vdd}
Vlog   vdd_logic  0  {vdd_logic}
Vpdh   pdh    0  0
Vpdhb  pdhb   0  {vdd}
Vpreh  preh   0  0
Vprehb prehb  0  {vdd}

* rst and sel through their own level shifters from 1.2 V sources with 1 ns
* edges and 1 kOhm, as the frame drives them
Vrsts  rsts  0  @RST_SOURCE@
Vsels  sels  0  @SEL_SOURCE@
Rrst   rsts  rst  1k
Rsel   sels  sel  1k
Xlsrst vdd vdd_logic 0 rst rsth rsthb level_shift
Xlssel vdd vdd_logic 0 sel selh selhb level_shift
Cwrst  rsth  0  @RST_WIRE@
Cwsel  selh  0  @SEL_WIRE@

* blocks on the cap node
Xbias  vdd 0 pdh pdhb ibias vcasp gnrep gprep bias_ref
Xclamp vdd 0 det gn gp gnrep gprep pdh pdhb preh prehb pd_clamp
* trim lines tied to the reset code 16, bits then complements
Xcore  vdd 0 det cap capb gn gp vcasp selh rsth pdhb 0 0 0 0 vdd vdd vdd vdd vdd 0 q cmi_core
Xbuf   vdd 0 cap out ibias pdh col_buffer
Cwire  cap 0 @CAP_WIRE@
Cline  out 0 @LINE_LOAD@
Vcapb  capb 0 0
@CAP_HOLD@

* detector model
Idet   det  0  @CURRENT@
Rsh    det  0  20Meg
Cdet   det  0  100f

* gn starts at its closed-loop level. The operating point is solved with
* gn held there, so it cannot fall to the loop's zero-current state, and
* the transient releases it.
.ic v(gn)=@GN@

.nodeset v(xbias.vn)=0.5 v(ibias)={vdd-0.9} v(xbias.kick)={vdd} v(vcasp)={vdd-0.95} v(gp)={vdd-0.5} v(det)=0

.options method=gear reltol=1e-5 abstol=1e-15 itl1=1000
.control
set wr_vecnames
set wr_singlescale
tran @EDGE_STEP@ @EDGE_STOP@
let iph = 0 * time + @CURRENT@
wrdata @RECORD@_@CURRENT@.dat @RECORD_VECTORS@ iph
.endc
.end
