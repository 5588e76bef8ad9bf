trim_ctrl block testbench
* ==========================================================================
* trim_ctrl.sp : levels of all 32 codes, leakage and settling
* ==========================================================================

.options method=gear reltol=1e-4

.param tslot = 4u
.param tedge = 10n
.csparam tslot = {tslot}

* ---------------------------------------------------------------------------
* Supplies and code
* ---------------------------------------------------------------------------
* Bit k is a pulse of period 2^(k+1) slots, so the code counts from 0 to 31,
* one code per slot, and every edge falls on a slot boundary. A high bit
* sits at vdd_logic, as the register's output does, so the slow corner
* drives the shifters from 1.08 V.
Vdd      vdd      0     {vdd}
Vlogic   vlogic   0     {vdd_logic}

Vc0      src0     0     pulse(0 {vdd_logic} {1*tslot}  {tedge} {tedge} {1*tslot-tedge}  {2*tslot})
Vc1      src1     0     pulse(0 {vdd_logic} {2*tslot}  {tedge} {tedge} {2*tslot-tedge}  {4*tslot})
Vc2      src2     0     pulse(0 {vdd_logic} {4*tslot}  {tedge} {tedge} {4*tslot-tedge}  {8*tslot})
Vc3      src3     0     pulse(0 {vdd_logic} {8*tslot}  {tedge} {tedge} {8*tslot-tedge}  {16*tslot})
Vc4      src4     0     pulse(0 {vdd_logic} {16*tslot} {tedge} {tedge} {16*tslot-tedge} {32*tslot})
Rc0      src0     code0   1k
Rc1      src1     code1   1k
Rc2      src2     code2   1k
Rc3      src3     code3   1k
Rc4      src4     code4   1k

Xdut     vdd vlogic 0 code0 code1 code2 code3 code4
+        trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_ctrl

* ---------------------------------------------------------------------------
* Trim line loads
* ---------------------------------------------------------------------------
* 50 fF of wiring and the gates of two switches on every line
Cb0      trim_b0  0     60f
Cb1      trim_b1  0     60f
Cb2      trim_b2  0     60f
Cb3      trim_b3  0     60f
Cb4      trim_b4  0     60f
Cn0      trim_n0  0     60f
Cn1      trim_n1  0     60f
Cn2      trim_n2  0     60f
Cn3      trim_n3  0     60f
Cn4      trim_n4  0     60f

.control
save v(vdd) i(vdd) i(vlogic) i(vc0) i(vc1) i(vc2) i(vc3) i(vc4)
+    v(trim_b0) v(trim_b1) v(trim_b2) v(trim_b3) v(trim_b4)
+    v(trim_n0) v(trim_n1) v(trim_n2) v(trim_n3) v(trim_n4)
let tstop = 32*tslot
tran 1n $&tstop 0 10n

let failed = 0
let sentinel = -1e30
let vh = sentinel
meas tran vh find v(vdd) at=1u
if vh = sentinel
  let failed = failed + 1
end

* ---------------------------------------------------------------------------
* Levels at the end of each slot
* ---------------------------------------------------------------------------
let trim_ctrl_errors = 0
let code = 0
while code lt 32
  let tcheck = (code + 1)*tslot - 20n
  foreach k 0 1 2 3 4
    let vout = sentinel
    meas tran vout find v(trim_b$k) at=$&tcheck
    if vout = sentinel
      let failed = failed + 1
    end
    let high = floor(code/(2^$k)) % 2
    if abs(vout - vh*high) gt 50m
      let trim_ctrl_errors = trim_ctrl_errors + 1
    end
    let vout = sentinel
    meas tran vout find v(trim_n$k) at=$&tcheck
    if vout = sentinel
      let failed = failed + 1
    end
    if abs(vout - vh*(1 - high)) gt 50m
      let trim_ctrl_errors = trim_ctrl_errors + 1
    end
  end
  let code = code + 1
end

* ---------------------------------------------------------------------------
* Static current
* ---------------------------------------------------------------------------
* The code pins are counted at their full magnitude whichever way the
* current flows. Pin current that comes from vdd is then counted twice, so
* the figure is an upper bound.
let isum = -i(vdd) - i(vlogic) + abs(i(vc0)) + abs(i(vc1)) + abs(i(vc2)) + abs(i(vc3)) + abs(i(vc4))
let leak_worst = sentinel
let code = 0
while code lt 32
  let tfrom = (code + 1)*tslot - 1u
  let tto = (code + 1)*tslot - 20n
  let leak = sentinel
  meas tran leak avg isum from=$&tfrom to=$&tto
  if leak = sentinel
    let failed = failed + 1
  end
  if leak gt leak_worst
    let leak_worst = leak
  end
  let code = code + 1
end
let trim_ctrl_leak_na = 1e9*leak_worst

* ---------------------------------------------------------------------------
* Settling after each code change
* ---------------------------------------------------------------------------
* Every time point where a line is more than 50 mV from the level of the
* current slot's code is weighted by its time since the slot began, so the
* largest weight is the longest settling over all lines and codes.
let slot = floor(time/tslot)
let since = time - slot*tslot
let settle = 0
foreach k 0 1 2 3 4
  let late = vecmax((abs(v(trim_b$k) - vh*(floor(slot/(2^$k)) % 2)) gt 50m)*since)
  if late gt settle
    let settle = late
  end
  let late = vecmax((abs(v(trim_n$k) - vh*(1 - floor(slot/(2^$k)) % 2)) gt 50m)*since)
  if late gt settle
    let settle = late
  end
end
let trim_ctrl_settle_us = 1e6*settle

if failed = 0
  print trim_ctrl_errors
  print trim_ctrl_leak_na
  print trim_ctrl_settle_us
else
  echo "trim_ctrl: $&failed measures failed, no figures"
end
.endc

.end
