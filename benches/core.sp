cmi_core loop gain testbench
* ==========================================================================
* core.sp : mirror ratio A of the core alone at 5, 100 and 200 nA
* ==========================================================================
.include $ROOT/cells/bias_ref.spice

* supplies
Vdd   vdd  0  {vdd}
Vpdh  pdh  0  0
Vpdhb pdhb 0  {vdd}

* reference for vcasp, running
Xbias vdd 0 pdh pdhb ibias vcasp gnrep gprep bias_ref
.nodeset v(xbias.vn)=0.5 v(ibias)={vdd-0.9} v(xbias.kick)={vdd}

* core in the reset state, capacitor return through the charge probe
Xdut  vdd 0 det cap capb gn gp vcasp sel rst pdhb tb0 tb1 tb2 tb3 tb4 tn0 tn1 tn2 tn3 tn4 q cmi_core
Vsel  sel  0  {vdd}
Vrst  rst  0  {vdd}

* trim lines at the reset code 16
Vtb0  tb0  0  0
Vtb1  tb1  0  0
Vtb2  tb2  0  0
Vtb3  tb3  0  0
Vtb4  tb4  0  {vdd}
Vtn0  tn0  0  {vdd}
Vtn1  tn1  0  {vdd}
Vtn2  tn2  0  {vdd}
Vtn3  tn3  0  {vdd}
Vtn4  tn4  0  0
Vcapb capb 0  0

* detector without shunt
Idet  det  0  5n
Cdet  det  0  100f

* gn hold, open until its resistor is altered
Rhold gn   hold 1e15
Vhold hold 0    0
Egn   gnprobe 0 gn 0 1

* Loop nodes start near their operating point, and abstol is held at 1e-14 A.
* With 1e-16 A or without the nodesets, some mismatch samples defeat gmin and
* source stepping, and ngspice's transient fallback stops before the loop has
* settled, which prints a ratio that no DC point can give. The nominal A
* moves by 2e-4 at most against that set-up.
.nodeset v(vcasp)={vdd-0.95} v(gp)={vdd-0.5} v(det)=0

.options reltol=1e-6 abstol=1e-14 vntol=1e-9 itl1=1000
.include $ROOT/benches/lib/loop_gain.sp
.end
