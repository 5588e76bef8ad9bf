trim_register leakage testbench
* ==========================================================================
* trim_register.sp : static current of the trim register holding a code
* ==========================================================================
* The register is the synthesised netlist of the kit's standard cells, so
* its leakage is simulated at the corner's own process and temperature. The
* kit's fast Liberty stops at -40 C.

.include $ROOT/benches/lib/trim_register_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd_logic = 1.2
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply and serial inputs
* ---------------------------------------------------------------------------
* Code 10110 goes in MSB first on the rising edges at 0.35 to 0.75 us and is
* loaded on the edge at 0.85 us. Every input then stays low, rst_n high.
Vlogic    vlogic     0  {vdd_logic}
Vrst      rst_n      0  pwl(0 0  0.2u 0  0.201u {vdd_logic})
Vclk      trim_clk   0  pwl(0 0
+                           0.350u 0  0.351u {vdd_logic}  0.400u {vdd_logic}  0.401u 0
+                           0.450u 0  0.451u {vdd_logic}  0.500u {vdd_logic}  0.501u 0
+                           0.550u 0  0.551u {vdd_logic}  0.600u {vdd_logic}  0.601u 0
+                           0.650u 0  0.651u {vdd_logic}  0.700u {vdd_logic}  0.701u 0
+                           0.750u 0  0.751u {vdd_logic}  0.800u {vdd_logic}  0.801u 0
+                           0.850u 0  0.851u {vdd_logic}  0.900u {vdd_logic}  0.901u 0)
Vdata     trim_data  0  pwl(0 0
+                           0.300u 0  0.301u {vdd_logic}
+                           0.400u {vdd_logic}  0.401u 0
+                           0.500u 0  0.501u {vdd_logic}
+                           0.700u {vdd_logic}  0.701u 0)
Vload     trim_load  0  pwl(0 0  0.800u 0  0.801u {vdd_logic}  0.900u {vdd_logic}  0.901u 0)
Vhold     hold       0  0

Xdut      vlogic 0 trim_clk rst_n trim_data trim_load hold trim_out code0 code1 code2 code3 code4 trim_register_cells

.control
save i(vlogic) v(vlogic) v(trim_out) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 1n 6u

* held code, 2.1 to 5.1 us after the load edge
meas tran vl_v     find v(vlogic) at=5u
meas tran c4_v     find v(code4)  at=5u
meas tran c3_v     find v(code3)  at=5u
meas tran c2_v     find v(code2)  at=5u
meas tran c1_v     find v(code1)  at=5u
meas tran c0_v     find v(code0)  at=5u
meas tran out_v    find v(trim_out) at=5u
meas tran ilogic   avg i(vlogic) from=3u to=6u
let high           = 0.9*vl_v
let low            = 0.1*vl_v
let code_ok        = c4_v gt high & c3_v lt low & c2_v gt high & c1_v gt high & c0_v lt low & out_v gt high
let trim_register_leak_na = -1e9*ilogic

if code_ok
  print trim_register_leak_na
else
  echo "trim_register: code 10110 was not held, no trim_register_leak_na"
end
.endc

.end
