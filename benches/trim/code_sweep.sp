trim search deck
* ==========================================================================
* code_sweep.sp : detector bias against trim code and photocurrent
* ==========================================================================
.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

* supplies
Vdd    vdd        0  {vdd}
Vlog   vdd_logic  0  {vdd_logic}

* static controls, reset phase
Vpd    pd_s   0  0
Vpre   pre_s  0  0
Vrst   rst_s  0  {vdd_logic}
Vsel   sel_s  0  {vdd_logic}
Rpd    pd_s   pd   1k
Rpre   pre_s  pre  1k
Rrst   rst_s  rst  1k
Rsel   sel_s  sel  1k

* trim code, as the register drives it, set by the level of vcode so that a
* DC sweep of vcode steps through the codes. The half step keeps floor()
* clear of a level the solver leaves a hair below a whole code.
Vcode  code    0  16
Bcode0 code0_s 0  v = {vdd_logic} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bcode1 code1_s 0  v = {vdd_logic} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bcode2 code2_s 0  v = {vdd_logic} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bcode3 code3_s 0  v = {vdd_logic} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bcode4 code4_s 0  v = {vdd_logic} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Rcode0 code0_s code0  1k
Rcode1 code1_s code1  1k
Rcode2 code2_s code2  1k
Rcode3 code3_s code3  1k
Rcode4 code4_s code4  1k

* channel, capacitor return through the charge probe
Xdut   vdd vdd_logic 0 det out pd pre rst sel capb code0 code1 code2 code3 code4 channel
Vcapb  capb 0 0

* detector model
Idet   det  0   50n
Rsh    det  0   20Meg
Cdet   det  0   100f

* column line
Cline  out  0   2p

.options method=gear reltol=1e-5 abstol=1e-14
.control
set wr_vecnames
set wr_singlescale
@CONTROL@
.endc
.end
