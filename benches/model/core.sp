model core testbench
* ==========================================================================
* core.sp : unit cell, output copy and cap node in the integrate state
* ==========================================================================
.include @HEADER@
.include @NETLIST@

* supplies and controls, integrate state at 3.3 V levels
Vdd    vdd    0  {vdd}
Vpdh   pdh    0  0
Vpdhb  pdhb   0  {vdd}
Vpreh  preh   0  0
Vprehb prehb  0  {vdd}
Vselh  selh   0  {vdd}
Vrsth  rsth   0  0

* blocks on the cap node, as the channel wires them
Xbias  vdd 0 pdh pdhb ibias vcasp gnrep gprep bias_ref
Xclamp vdd 0 det gn gp gnrep gprep pdh pdhb preh prehb pd_clamp
Xcore  vdd 0 det cap capb gn gp vcasp selh rsth pdhb trim0 trim1 trim2 trim3 trim4
+      trimn0 trimn1 trimn2 trimn3 trimn4 q cmi_core
Xbuf   vdd 0 cap out ibias pdh col_buffer
Cwire  cap 0 @CAP_WIRE@
Cline  out 0 @LINE_LOAD@

* trim code, the reset code 16 until altered, bits and complements at
* 3.3 V levels. The half step keeps floor() clear of a node voltage that the
* solver leaves a hair below a whole code.
Vcode  code   0  16
Btrim0 trim0  0  v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Btrim1 trim1  0  v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Btrim2 trim2  0  v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Btrim3 trim3  0  v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Btrim4 trim4  0  v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Btrimn0 trimn0 0 v = {vdd} - v(trim0)
Btrimn1 trimn1 0 v = {vdd} - v(trim1)
Btrimn2 trimn2 0 v = {vdd} - v(trim2)
Btrimn3 trimn3 0 v = {vdd} - v(trim3)
Btrimn4 trimn4 0 v = {vdd} - v(trim4)

* cap held, capacitor return through the charge probe
Vcap   cap  0  dc @HOLD_LEVEL@ ac 1
Vcapb  capb 0  0

* detector without shunt, det hold open until altered
Idet   det  0  @FRAME_CURRENT@
Cdet   det  0  100f
Rdet   det  dethold 1e15
Vdet   dethold 0 0

* gn hold, open until altered. The inductor holds gn at DC only, so the
* loop stays closed in AC runs while its operating point cannot fall to the
* zero-current state.
Lhold  gn   gnl    1e12
Rhold  gnl  gnhold 1e15
Vhold  gnhold 0 0

.nodeset v(xbias.vn)=0.5 v(ibias)={vdd-0.9} v(xbias.kick)={vdd} v(vcasp)={vdd-0.95} @LOOP_NODESET@

.options @OPTIONS@
.control
set wr_vecnames
set wr_singlescale
@CONTROL@
.endc
.end
