CMI column readout channel, IHP SG13G2
======================================

1. Design
---------

The channel reads one column of a snapshot mid-wave infrared imager. A
photovoltaic detector, held within a few millivolts of zero bias, is read by
current mirroring integration (CMI): an NMOS pair and a high-swing cascode
PMOS mirror close a current feedback loop whose gain A = 26/30 sits below
one. MN1 is 10 % wider than MN2, which offsets the n UT ln(A) term, so the
detector settles within about 0.5 mV of zero bias before mismatch, and the
loop copies the detector current onto a 1.5 pF cap_cmim integration
capacitor. A PMOS source follower drives the 2 pF column line.
Between frames the channel is powered down, and on wake a replica of the
loop presets the mirror gates, so the loop starts near its 5 nA operating
point instead of from the rails. A 5-bit trim of A, written once at test
into a serial register, nulls the detector bias of each channel
(section 9). The bias and the trim hold in a frame that follows a long
power-down as well as in a loop settled in reset.

Every analog block is a hand-written SPICE subcircuit of the kit's 3.3 V
devices, except the input devices of the level shifters, which are 1.2 V
devices. The unit cell, its switches and Cint are drawn by a gdstk script,
with the pair and the mirror in common centroid, and every channel bench
simulates the extracted core (capacitance only). A synthesisable
SystemVerilog sequencer runs the frame from a 10 MHz clock, and its RTL
drives the channel in the frame and linearity benches.

2. Block diagram
----------------

The blocks and their connections are shown below. Every control leaves the
1.2 V sequencer through a level shifter, which gives the 3.3 V level and its
complement.

.. code-block:: text

                      vdd (3.0 to 3.6 V)
   clk rst_n start ── sequencer (1.2 V, RTL) ── pd pre rst sel, sample strobe
   pd pre rst sel  ─── level_shift x4 ─── pd_h/pd_hb, pre_h/pre_hb, rst_h, sel_h
   code0..code4    ─── trim_ctrl (5 level shifters) ─── trim_b0..4, trim_n0..4 to the trim DAC in cmi_core
                      bias_ref ─── ibias_p, vcasp, gn_rep, gp_rep
                      (weak-inversion beta multiplier, start-up, loop replica)

   det ──┬── cmi_core: MN1 ─ MP1/MP3 ═ MP2/MP4 ─ MN2,  MP5/MP6 ─ sel ─┬─ cap ── col_buffer ── out (2 pF)
         │                                              Cint 1.5 pF ═ rst
         │                                                   cap_b ── vss
      pd_clamp (det, gn, gp to the rails in sleep; det held and gn, gp at the replica in pre)

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Block
     - Source
     - Function
   * - cmi_core
     - cells/cmi_core.spice, drawn by scripts/layout_core.py
     - NMOS pair MN1 and MN2 (11 um and 10 um by 10 um), cascode mirror
       MP1 to MP6 of one 1.7 um by 1.5 um PMOS finger (A = 26/30 at the
       reset code, output copy N = 1), trim DAC (MT, 36 splitters and
       the dump diode MX), power-down clamps of the cascode sources p2, p5
       and q, select and reset switches, Cint (cap_cmim, 31.56 um square)
   * - pd_clamp
     - cells/pd_clamp.spice
     - sleep clamps of det, gn and gp, det held through wake, replica
       preset switches of gn and gp
   * - bias_ref
     - cells/bias_ref.spice
     - beta multiplier on rppd (1 uA units) with start-up kick, vcasp from
       two stacked PMOS diodes with 1 pF to vdd, loop replica at 0.5 and
       0.25 uA
   * - col_buffer
     - cells/col_buffer.spice
     - PMOS source follower with its bulk at its source, eight 1 uA bias
       units, output parked at vss in power-down
   * - level_shift
     - cells/level_shift.spice
     - 1.2 V to 3.3 V, cascoded LV input pair, cross-coupled HV load, true
       and complement outputs
   * - trim_ctrl
     - cells/trim_ctrl.spice
     - five 1.2 V to 3.3 V level shifters of the trim code, each bit and
       its complement, HV devices only, the second pull-down of each latch
       sourced from its code pin
   * - sequencer
     - rtl/sequencer.sv, rtl/clock_gate.sv
     - frame phases counted in clock cycles, registered outputs, clock
       gated in sleep, start and reset release synchronised
   * - trim_register
     - rtl/trim_register.sv
     - 5-bit serial chain and held code of the detector-bias trim DAC, on
       its own test clock, loads refused while a frame runs
   * - column_logic
     - rtl/column_logic.sv
     - the sequencer and the trim register, busy wired to hold

3. Ports
--------

The channel's top level (cells/channel.spice) has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V, level shifter inputs
   * - vss
     - supply
     - ground
   * - det
     - input
     - detector node, held near zero bias
   * - out
     - output
     - column line, drives 2 pF
   * - pd, pre, rst, sel
     - input
     - 1.2 V controls from the sequencer
   * - code0 to code4
     - input
     - trim code from trim_code[0] to trim_code[4], 1.2 V levels, static
       through a frame. Each pin must be driven by a logic output, because
       it sinks its level shifter's discharge on a falling bit.
   * - cap_b
     - inout
     - lower plate of Cint, returned to vss by the bench through its charge
       probe

The sequencer has the ports below. Every output comes from a register.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - asynchronous reset, low active, released through a two-flop
       synchroniser
   * - start
     - input
     - frame request, asynchronous, two-flop synchroniser on the free clock
   * - pd, pre, rst, sel
     - output
     - channel controls, levels of section 5
   * - sample
     - output
     - one-cycle strobe in the last cycle of the sample phase, where the
       held output is read
   * - busy
     - output
     - high from the fall of pd to its rise, while a frame runs

The trim register holds the code of the detector-bias trim DAC, which is
written once at test through a serial chain. It has the ports below, and
the column logic ties its hold input to the sequencer's busy.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - trim_clk
     - input
     - serial test clock, unrelated to clk
   * - rst_n
     - input
     - the sequencer's reset, low active, sets the chain and trim_code to
       the reset code 10000
   * - trim_data
     - input
     - serial data, taken on a rising trim_clk with trim_load low
   * - trim_load
     - input
     - load strobe, taken on a rising trim_clk
   * - hold
     - input
     - the sequencer's busy, which refuses a load while it is high
   * - trim_out
     - output
     - last stage of the chain, to trim_data of the next column
   * - trim_code[4:0]
     - output
     - held code to the DAC, offset binary, to code0 to code4 of the
       channel

The code's meaning, the register and the serial timing are given in
section 9.

4. Operating conditions
-----------------------

The channel is specified over the conditions below. The three corners that
signoff runs are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -20 C, wcs
resistors and capacitors) and fast (ff, 3.6 V, 85 C, bcs resistors and
capacitors), with vdd_logic at 1.2, 1.08 and 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - vdd_logic
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Detector current
     - 5 nA
     -
     - 220 nA
   * - Detector shunt
     - 20 MOhm
     -
     -
   * - Detector capacitance
     -
     - 100 fF
     -
   * - Column line
     -
     - 2 pF
     -
   * - Clock
     -
     - 10 MHz
     -

5. Frame timing
---------------

A frame runs the phases below, counted by the sequencer in cycles of the
10 MHz clock. pd falls two clock cycles after the first rising clock edge
that samples start high. Integration starts at the fall of rst and ends at
the fall of sel, exactly 80 cycles later, and both edges pass through
identical level shifters.

.. list-table::
   :header-rows: 1
   :widths: 14 7 7 7 7 18 40

   * - Phase
     - pd
     - pre
     - rst
     - sel
     - Length
     - Purpose
   * - sleep
     - 1
     - 0
     - 1
     - 0
     - until start
     - reference, buffer and loop off, det, gn and gp at the rails
   * - wake
     - 0
     - 1
     - 1
     - 1
     - 250 cycles (25 us)
     - reference and vcasp settle, gn and gp held at the replica, det
       held
   * - reset
     - 0
     - 0
     - 1
     - 1
     - 310 cycles (31 us)
     - det and the preset released together, the loop settles, Cint
       shorted
   * - integrate
     - 0
     - 0
     - 0
     - 1
     - 80 cycles (8 us)
     - the mirrored current charges Cint
   * - sample
     - 0
     - 0
     - 0
     - 0
     - 20 cycles (2 us)
     - Cint holds, the buffer settles, sample strobe in the last cycle

The sequencer's response to abnormal inputs is defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Input
     - Result
   * - start rises during a frame
     - ignored, not queued
   * - start held high
     - exactly one frame, and another needs start low and then high again
   * - start rises in the first cycle of sleep
     - the next frame starts, one cycle of sleep between the two
   * - rst_n asserted in any phase
     - every output goes to its sleep level at once, and the sequencer
       sleeps after the release until a new start edge
   * - start high while rst_n is released
     - no frame, because the synchroniser resets high, so start must be
       seen low for a rising edge to count

The reset phase is 1.2 times the 25.4 us that the loop needs from the fall
of pre to settle within 1 % at 5 nA at the fast corner (section 7.3). A
frame takes 66.2 us from the rise of start to the sample strobe (the frame
bench at typical on 2026-12-22), against 185.2 us with the earlier 150 us
reset. The shortest start period that loses no frame is 661 cycles, one
frame of 660 cycles and one cycle of sleep. busy is high from the fall of pd to its
rise, and a start edge that arrives while busy is low is taken.

6. Results
----------

Every row of the specification, the design's own wake rows and the core's
row are listed below with the worst figure over the corners and, where the
row asks, the 15 fixed-seed mismatch samples of each corner. The figures
come from one sign-off run, ``make test`` in a fresh clone of commit
eea9768 on 2026-12-22 (``signoff run signoff/core.toml``, then ``signoff
run signoff/channel.toml``). Each channel bench simulates the extracted core
(capacitance only) with the other blocks as schematics. "RTL controls" marks
the benches driven by the sequencer's RTL through d_cosim. Where signoff
names the worst figure of a row with both limits, it is the one nearer to a
limit.

These figures describe the channel before the trim, MN3 and the cascode
wells were added. The sign-off run of the present design is listed in the
README's results table, with the trim and frame rows. This table was not
brought up to date with it.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 15 20

   * - Row
     - Limit
     - Worst figure
     - Where
     - Range over runs
     - Source
   * - charge_capacity
     - at least 1.0e7 e-
     - 1.054e7 e-
     - typical
     - 1.054e7 to 1.061e7
     - extracted core
   * - integral_nonlinearity
     - at most 0.5 % FS
     - 0.070 % FS
     - fast
     - 0.013 to 0.070
     - extracted core, RTL controls
   * - detector_bias_high
     - -5 to 5 mV
     - -2.11 mV
     - slow, sample 6
     - -2.11 to +1.93
     - extracted core
   * - detector_bias_low
     - -5 to 5 mV
     - -2.96 mV
     - slow, sample 6
     - -2.96 to +1.60
     - extracted core
   * - injection_efficiency
     - at least 97 %
     - 98.93 %
     - slow, sample 6
     - 98.93 to 100.85
     - extracted core
   * - no_latch
     - at most 0
     - 0
     - every sample
     - 0
     - extracted core
   * - loop_gain
     - at most 0.99
     - 0.903
     - fast, sample 1
     - 0.817 to 0.903
     - extracted core
   * - reference_startup
     - at most 20 us
     - 1.97 us
     - slow
     - 1.81 to 1.97
     - extracted core
   * - loop_startup
     - -5 to 5 mV
     - +0.76 mV
     - fast
     - -0.31 to +0.76
     - extracted core
   * - wake_time
     - at most 50 us
     - 27.6 us
     - fast
     - 27.0 to 27.6
     - extracted core
   * - powerdown_current
     - at most 100 nA
     - 5.33 nA
     - fast (only corner)
     - 
     - extracted core
   * - active_power
     - at most 100 uW
     - 38.7 uW
     - typical (only corner)
     - 
     - extracted core
   * - function_typical
     - 4.8 to 5.87 MOhm
     - 5.100 MOhm
     - typical (only corner)
     - 
     - extracted core, RTL controls
   * - function_corners
     - 4.27 to 6.4 MOhm
     - 4.650 MOhm
     - slow
     - 4.650 to 5.708
     - extracted core, RTL controls
   * - model_agreement
     - at most 2 %
     - 0.24 %
     - slow
     - 0.027 to 0.24
     - model against the extracted core
   * - read_noise (stretch)
     - at most 1,000 e- rms
     - 1,283 e- rms, missed
     - slow at 85 C
     - 1,137 to 1,283
     - estimate from .noise, extracted core
   * - sequencer_failures
     - at most 0
     - 0
     - no corner
     - 
     - RTL, Icarus
   * - sequencer_checks
     - at least 50
     - 491
     - no corner
     - 
     - RTL, Icarus
   * - sequencer_reset
     - at most 0
     - 0
     - no corner
     - 
     - RTL, Icarus
   * - flow_setup_slack
     - at least 0 ns
     - 8.93 ns
     - slow
     - 
     - routed sequencer, OpenROAD
   * - flow_hold_slack
     - at least 0 ns
     - 0.27 ns
     - fast
     - 
     - routed sequencer, OpenROAD
   * - flow_violations
     - at most 0
     - 0
     - both corners
     - 
     - routed sequencer, OpenROAD
   * - wake_det_high (own row)
     - -50 to 50 mV
     - +34.6 mV
     - fast
     - +21.8 to +34.6
     - extracted core
   * - wake_det_low (own row)
     - -50 to 50 mV
     - -150.3 mV, missed
     - fast
     - -150.3 to -132.4
     - extracted core
   * - core_loop_gain (core)
     - at most 0.99
     - 0.905
     - fast, sample 2
     - 0.830 to 0.905
     - extracted core alone

The design's own trim rows (trimmed_bias, trim_monotonic and trim_step)
were added after that run. Their figures without mismatch samples are
given in section 9.1, and their 15-sample figures wait for the next
sign-off run.

The bias rows of the specification and the trim rows are judged on a loop
settled in reset. The design's own rows frame_bias_high and frame_bias_low
hold the same -5 to 5 mV over the integration window of a frame from the
sleep operating point, at 5, 10 and 200 nA. In the sign-off run listed in
the README they read -2.39 to +2.75 mV over the 45 samples, extracted core.

The core passes DRC and LVS, and its verdict is SIGNOFF PASS. The channel's
verdict is SIGNOFF OPEN, because wake_det_low is missed (section 12). All
eight planted faults were caught: the follower's bulk tied to vdd and a
retyped MIM side (function_typical), the preset never released (wake_time
and, through the injection bench, injection_efficiency), the wake clamp's
gate swapped to pre_hb (loop_startup), an off-by-one in the integrate count
(sequencer_failures), and in the core's own configuration a finger moved to
MP2 and a copied mirror ratio (LVS).

The spread of the loop gain A over the 15 mismatch samples of each corner
is given below (loop bench, same run). A = 26/30 keeps every sample more
than 0.07 below the limit, because the short mirror unit has a sigma(A) of
1.7 to 2.3 %.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Lowest A
     - Highest A
     - Mean and standard deviation
   * - typical
     - 0.826
     - 0.894
     - 0.876, 0.021
   * - slow
     - 0.817
     - 0.894
     - 0.872, 0.023
   * - fast
     - 0.846
     - 0.903
     - 0.887, 0.017

The power bench reads the supply current in two sleeps, one before a frame
and one after it. At the fast corner (85 C) it is 5.33 nA before the frame
and 5.32 nA after it, and at typical 0.074 and 0.083 nA.

7. Characteristics
------------------

The figures of this section come from the datasheet's transistor-level
cases (benches/datasheet/), run by ``make datasheet`` on 2026-12-22 at the
typical, slow and fast corners on the extracted core, with no mismatch
samples. They are not rows of the specification and gate nothing. They
describe the core before the trim (section 9), MN3 and the cascode wells
were added, and were not run again on the present core.

7.1 Full-well charge
~~~~~~~~~~~~~~~~~~~~

Frames from sleep at 5 and 100 nA and at 220 to 500 nA give the end-point
INL from 5 nA up to each current. The full-well charge is the charge in
Cint over the integration window at the highest current whose INL is within
0.5 %, as listed below. The grid steps by 50 nA above 300 nA, so the full
well is known to that resolution.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Highest current
     - INL up to it
     - Full-well charge
   * - typical
     - 400 nA
     - 0.060 %
     - 1.92e7 e-
   * - slow
     - 400 nA
     - 0.057 %
     - 1.92e7 e-
   * - fast
     - 450 nA
     - 0.12 %
     - 2.17e7 e-

At the next current the INL is 0.62 % (typical, 450 nA), 5.5 % (slow,
450 nA) and 4.7 % (fast, 500 nA), as the output copy and the follower run
out of headroom.

7.2 Loop settling against current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the loop settled in reset, the photocurrent steps from half its value
to its value, and the mirrored current is read until it stays within 1 % of
its final value. The figures come from ``make datasheet`` on 2026-12-22, on
the extracted core. Before the loop-speed re-size the 5 nA step took 162.5,
125.4 and 215.5 us (design review, F2).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Final current
     - typical
     - slow
     - fast
   * - 5 nA
     - 27.3 us
     - 19.5 us
     - 44.1 us
   * - 50 nA
     - 2.40 us
     - 2.13 us
     - 2.70 us
   * - 200 nA
     - 0.836 us
     - 0.758 us
     - 0.954 us

7.3 Time from wake to integration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A frame from sleep into 20 MOhm, with a reset held long enough, gives the
time from the fall of pd until the mirrored current stays within 1 % of the
photocurrent, from the same run. pre falls 25 us after pd, so at 5 nA and
the fast corner the loop needs 25.4 us from the fall of pre, and the
sequencer releases rst 31 us after it.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Photocurrent
     - typical
     - slow
     - fast
   * - 5 nA
     - 40.4 us
     - 41.8 us
     - 50.4 us
   * - 100 nA
     - 27.3 us
     - 27.0 us
     - 27.6 us

7.4 Low-shunt detector
~~~~~~~~~~~~~~~~~~~~~~

With a 250 kOhm shunt every 0.25 mV of detector bias drives 1 nA through
the shunt, so the injection efficiency at low current follows the bias
(design review, R13). The table below gives the efficiency at the end of
the 31 us reset of a frame from sleep, and the settled value from a channel
held in reset, on transistors, with the model's settled values beside them
(section 8). At 10 nA the loop does not settle within the reset at any
corner. At 100 nA it does. An efficiency above 100 % means that the bias is
positive, so the shunt adds to the current that enters the input.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 10 nA, end of reset
     - 10 nA, settled
     - 10 nA, model
     - 100 nA, end of reset
     - 100 nA, model
     - det at 100 nA
   * - typical
     - 49.5 %
     - 89.2 %
     - 89.2 %
     - 98.8 %
     - 98.8 %
     - -0.30 mV
   * - slow
     - 40.1 %
     - 88.3 %
     - 88.3 %
     - 98.6 %
     - 98.6 %
     - -0.35 mV
   * - fast
     - 68.4 %
     - 109.9 %
     - 110.2 %
     - 100.3 %
     - 100.3 %
     - +0.07 mV

7.5 Detector bias against current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sweep of the photocurrent from 5 to 200 nA with no mismatch, on a channel
settled in reset, gives the detector bias below. The bias rows of section 6
add the mismatch samples, and the frame rows the frames from sleep.
At the fast corner junction leakage at 85 C lifts the 5 nA point by about
0.45 mV above the trend of the higher currents.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - 5 nA
     - 100 nA
     - 200 nA
   * - typical
     - -0.26 mV
     - -0.30 mV
     - -0.41 mV
   * - slow
     - -0.30 mV
     - -0.36 mV
     - -0.51 mV
   * - fast
     - +0.52 mV
     - +0.07 mV
     - +0.00 mV

8. Model
--------

scripts/model.py computes the channel's transfer from parameters that the
model bench (scripts/model_bench.py) measures in block runs at the same
corner: the output copy's ratio N against current and cap level, the
integration time T_int from the control edges to the opening of the
switches, the charge both switches leave on cap, Cint and the rest of the
cap node, the follower's DC curve, the loop's bias, gain and input
resistance, and the detector bias at trim codes 0, 16 and 31. The
transimpedance is

   Z = N T_int g_buf / (C_int + C_par) + g_buf Q_sw / ((C_int + C_par) I)

with N and g_buf taken over the ramp and Q_sw the switch charge. The bench
then runs its own whole-channel frame at 100 nA under the sequencer and
compares the two. The table below gives the parameters and the agreement
from ``make model-records`` at each corner on 2026-12-22, which runs the
same model bench as the sign-off run named in section 6 and gave the same
errors.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter or figure
     - typical
     - slow
     - fast
   * - output copy ratio N at 100 nA
     - 1.0047
     - 1.0009
     - 1.0177
   * - T_int
     - 7.9988 us
     - 7.9987 us
     - 7.9992 us
   * - switch charge Q_sw
     - -3.35 fC
     - -2.89 fC
     - -3.85 fC
   * - follower gain g_buf
     - 0.9989
     - 0.9990
     - 0.9987
   * - C_int
     - 1.502 pF
     - 1.652 pF
     - 1.353 pF
   * - C_par
     - 65.5 fF
     - 66.4 fF
     - 64.8 fF
   * - loop gain A at 10 nA
     - 0.872
     - 0.868
     - 0.884
   * - input resistance at 10 nA
     - 0.8 kOhm
     - -1.1 kOhm
     - 38.6 kOhm
   * - detector bias at 10 nA
     - -0.27 mV
     - -0.29 mV
     - +0.27 mV
   * - injection efficiency, 10 nA, 20 MOhm
     - 99.86 %
     - 99.85 %
     - 100.14 %
   * - INL, 5 to 220 nA
     - 0.028 %
     - 0.007 %
     - 0.080 %
   * - Z, model
     - 5.0985 MOhm
     - 4.6389 MOhm
     - 5.7058 MOhm
   * - Z, frame on transistors
     - 5.0999 MOhm
     - 4.6500 MOhm
     - 5.7079 MOhm
   * - model error
     - -0.03 %
     - -0.24 %
     - -0.04 %

The noise budget at 5 nA and 85 C is an estimate from .noise, because
ngspice has no periodic noise analysis. The output is read as rst falls and
again at the sample strobe, and each term is weighted as that two-sample
difference weights it. The reset noise of Cint is frozen when rst opens, so
both samples carry it and the difference cancels it. The mirror's current
noise is integrated over T_int, and the follower's noise on the column line
is weighted by 4 sin^2(pi f T) with T the spacing of the two samples. The
terms below come from ``make model-records`` on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Term at 5 nA and 85 C
     - typical
     - slow
     - fast
     - Kept
   * - mirror, integrated over T_int
     - 681 e-
     - 683 e-
     - 686 e-
     - yes
   * - follower, two-sample weighted
     - 1,339 e-
     - 1,481 e-
     - 1,200 e-
     - yes
   * - kTC of the cap node
     - 550 e-
     - 575 e-
     - 523 e-
     - no, cancelled
   * - two-sample total
     - 1,502 e-
     - 1,631 e-
     - 1,382 e-
     -

The corner names the process, supply, resistor and capacitor corner of the
parameters, and every term is evaluated at 85 C.

The sequencer strobes once per frame, at the end of the sample phase, so
the two-sample estimate assumes a reset-level read at the fall of rst that
the channel does not take. A readout that keeps the single strobe carries
the kTC term as well. The read_noise row of section 6 comes from the noise
bench, which adds the full kTC term and the follower's noise integrated
from 1 Hz, so it does not describe the two-sample readout. Both estimates exceed the stretch limit of
1,000 electrons, and the follower's noise is the largest term of both.

The model's long records are written by ``make model-records`` from the
parameters of one corner: the output step and its deviation from the
end-point line at 216 currents from 5 to 220 nA, the noise terms, the
detector bias and the injection efficiency from -20 to 85 C, and the
low-shunt detector. The temperature record scales the bias and the input
resistance with absolute temperature from one corner's parameters, which
is wrong at the hot end and low current (-0.31 mV at 5 nA and 85 C from the
typical corner's parameters, against +0.52 mV on transistors at the fast
corner, where junction leakage lifts the 5 nA point), so it shows trends
only.

The trim (section 9) enters the model through the detector bias at codes
0, 16 and 31, each from a closed-loop sweep of the core at the corner's
own supply and temperature. At each current the bias is taken as

   V(code) = V_16 + s x + k x^2,   x = ln(A(code) / A(16))

through the three codes. The line is the pair's n U_T ln A in weak
inversion, and the square term carries its bend into moderate inversion.
The model's code is the one whose bias at 50 nA lies closest to zero at
the corner's own temperature and supply, not at the test's 27 C and
3.3 V, so at slow and fast it can differ from the code that the trim
search finds. The trimmed bias replaces the untrimmed one in the
efficiency and in the low-shunt operating point, and R_in is kept at the
reset code. The table below compares the model with the transistors of
section 9. The model figures come from the model bench on the extracted
core on 2026-12-23 (``signoff sim signoff/channel.toml model --corner X
--samples 0``), the transistor figures from the datasheet runs of the
same day.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - s and k at 50 nA
     - 31.0 mV, 2.2 mV
     - 27.5 mV, 2.3 mV
     - 35.7 mV, 2.1 mV
   * - step at 5 nA, model
     - 0.171 mV
     - 0.145 mV
     - 0.203 mV
   * - step at 50 nA, model
     - 0.200 mV
     - 0.177 mV
     - 0.230 mV
   * - step at 50 nA, transistors
     - 0.200 mV
     - 0.177 mV
     - 0.230 mV
   * - step at 200 nA, model
     - 0.265 mV
     - 0.244 mV
     - 0.294 mV
   * - model's code (trim search's code)
     - 16 (16)
     - 17 (17)
     - 16 (16)
   * - trimmed bias at 5 nA, model
     - -0.055 mV
     - +0.075 mV
     - +0.008 mV
   * - trimmed bias at 200 nA, model
     - -0.142 mV
     - -0.102 mV
     - -0.024 mV
   * - efficiency at 10 nA into 1 MOhm, reset code, model
     - 99.25 %
     - 99.10 %
     - 99.56 %
   * - efficiency at 10 nA into 1 MOhm, model's code, model
     - 99.25 %
     - 100.57 %
     - 99.56 %
   * - efficiency at 10 nA into 1 MOhm, same codes, transistors
     - 99.25 %
     - 100.57 %
     - 99.55 %

9. Detector-bias trim
---------------------

The detector bias follows n U_T ln(A W1/W2) and the offsets of the pair and
the mirror, so it is trimmed through the mirror ratio A. Beside MP2's 23
units, a trim block MT of six more units feeds 36 equal PMOS splitters,
whose gates sit on vcasp and whose shared well is tied to their common
source. Bit k of the code steers a group of 2^k splitters into gn, or else
into a dump diode (MX) that holds their drains near the voltage of gn. Two
splitters always feed gn and three always feed the dump, so the ratio is

   A(code) = (23 + (2 + code) / 6) / 30

and the reset code 16 gives 26/30. Each code adds 1/180 to A, 0.64 % of
26/30. Every splitter carries a fixed share of a copy of the loop's current,
so the step is a ratio and scales with absolute temperature. At 27 C one
step moves the bias by 0.20 mV at 50 nA, by 0.17 mV at 5 nA and by
0.26 mV at 200 nA, where the pair reaches moderate inversion (section 8).
The code bits reach the switches through trim_ctrl, which shifts them from
1.2 V to 3.3 V and gives each bit and its complement.

The codes are offset binary, as listed below. Code 0 gives the lowest
detector bias and code 31 the highest.

.. list-table::
   :header-rows: 1
   :widths: 18 14 18 18 14 18

   * - Code
     - Parts in gn
     - A
     - Code
     - Parts in gn
     - A
   * - 0 (00000)
     - 2
     - 0.7778
     - 16 (10000)
     - 18
     - 0.8667
   * - 1 (00001)
     - 3
     - 0.7833
     - 17 (10001)
     - 19
     - 0.8722
   * - 2 (00010)
     - 4
     - 0.7889
     - 18 (10010)
     - 20
     - 0.8778
   * - 3 (00011)
     - 5
     - 0.7944
     - 19 (10011)
     - 21
     - 0.8833
   * - 4 (00100)
     - 6
     - 0.8000
     - 20 (10100)
     - 22
     - 0.8889
   * - 5 (00101)
     - 7
     - 0.8056
     - 21 (10101)
     - 23
     - 0.8944
   * - 6 (00110)
     - 8
     - 0.8111
     - 22 (10110)
     - 24
     - 0.9000
   * - 7 (00111)
     - 9
     - 0.8167
     - 23 (10111)
     - 25
     - 0.9056
   * - 8 (01000)
     - 10
     - 0.8222
     - 24 (11000)
     - 26
     - 0.9111
   * - 9 (01001)
     - 11
     - 0.8278
     - 25 (11001)
     - 27
     - 0.9167
   * - 10 (01010)
     - 12
     - 0.8333
     - 26 (11010)
     - 28
     - 0.9222
   * - 11 (01011)
     - 13
     - 0.8389
     - 27 (11011)
     - 29
     - 0.9278
   * - 12 (01100)
     - 14
     - 0.8444
     - 28 (11100)
     - 30
     - 0.9333
   * - 13 (01101)
     - 15
     - 0.8500
     - 29 (11101)
     - 31
     - 0.9389
   * - 14 (01110)
     - 16
     - 0.8556
     - 30 (11110)
     - 32
     - 0.9444
   * - 15 (01111)
     - 17
     - 0.8611
     - 31 (11111)
     - 33
     - 0.9500

A chip is trimmed once, at test. The code that brings the detector bias
closest to zero at 50 nA, 27 C and 3.3 V is written into the trim register
and held. The sign-off's trim search does the same with the process and
mismatch sample of each corner, then judges that code at the corner's own
supply and temperature (rows trimmed_bias, trim_monotonic and trim_step).

The splitters share one source node q, which is held at vdd in
power-down and falls to its point through the splitters during the wake
phase, while the preset still holds gn. The trim therefore acts from the
first frame after a long power-down. In a frame from the sleep operating
point at 50 nA and typical, codes 0, 16 and 31 give -3.40, -0.07 and
+2.79 mV over the integration window (extracted core, nominal, one frame
per code), the span that the settled sweep of section 9.1 gives.

9.1 Detector bias against trim code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel is held in reset at 50 nA with a 20 MOhm shunt, and the code
is swept from 0 to 31 at each corner's own supply and temperature, with no
mismatch samples. The figures below come from the datasheet runs of
2026-12-23 on an earlier state of the extracted core, before the clamp on
q, the capacitor on vcasp and MP6's well on p5, and were not run again on
the present core (``scripts/datasheet_runs.sh build/datasheet``, which
``make datasheet`` runs). The differential
nonlinearity is each step over the mean step, less one.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Mean step
     - Differential nonlinearity
   * - typical
     - -3.408 mV
     - -0.077 mV
     - +2.792 mV
     - 0.200 mV
     - -0.077 to +0.088 LSB
   * - slow
     - -3.100 mV
     - -0.150 mV
     - +2.398 mV
     - 0.177 mV
     - -0.075 to +0.085 LSB
   * - fast
     - -3.891 mV
     - -0.054 mV
     - +3.241 mV
     - 0.230 mV
     - -0.079 to +0.091 LSB

.. figure:: datasheet_trim.png

   Detector bias against trim code at 50 nA, three corners, extracted core
   (datasheet runs of 2026-12-23).

The sign-off's trim search was run in the same datasheet runs at each
corner with no mismatch samples. Its code, found at 27 C and 3.3 V, and
the bias that code leaves from 5 to 200 nA at the corner's own supply and
temperature are listed below. At typical and fast the reset code is
already the closest to zero, because without mismatch the untrimmed bias
at 27 C lies within half a step of zero. The trim is there for the
mismatch of each channel, which the rows of section 6 give.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - Code found
     - Bias at test, reset code
     - Bias at test, code found
     - Bias at the corner, 5 to 200 nA
   * - typical
     - 16
     - -0.077 mV
     - -0.077 mV
     - -0.142 to -0.055 mV
   * - slow
     - 17
     - -0.155 mV
     - +0.044 mV
     - -0.102 to +0.075 mV
   * - fast
     - 16
     - +0.004 mV
     - +0.004 mV
     - -0.071 to +0.008 mV

9.2 Low-shunt detector after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a shunt R_sh the input carries I + V_det / R_sh, so the injection
efficiency is 1 + V_det / (I R_sh). At 10 nA into 250 kOhm every 0.1 mV of
detector bias moves it by 4 %, and one code step by about 8 %. The table
below gives the settled efficiency of a channel held in reset, at the
reset code and at the code of the trim search (section 9.1), at each
corner's own supply and temperature, from the same datasheet runs on the
extracted core. R_in is the input resistance -dV_det/dI_in at the point,
taken from 1 nA either side.

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 14 14 14 14 14

   * - Corner
     - Code
     - Shunt
     - 10 nA
     - 100 nA
     - det at 10 nA
     - R_in at 10 nA
     - R_in at 100 nA
   * - typical
     - 16
     - 250 kOhm
     - 97.00 %
     - 99.66 %
     - -0.075 mV
     - 2.34 kOhm
     - 0.39 kOhm
   * - typical
     - 16
     - 1 MOhm
     - 99.25 %
     - 99.91 %
     - -0.075 mV
     - 2.23 kOhm
     - 0.39 kOhm
   * - slow
     - 16
     - 250 kOhm
     - 96.42 %
     - 99.13 %
     - -0.090 mV
     - 2.97 kOhm
     - 1.35 kOhm
   * - slow
     - 16
     - 1 MOhm
     - 99.10 %
     - 99.78 %
     - -0.090 mV
     - 2.88 kOhm
     - 1.35 kOhm
   * - slow
     - 17
     - 250 kOhm
     - 102.28 %
     - 99.94 %
     - +0.057 mV
     - 1.94 kOhm
     - 0.88 kOhm
   * - slow
     - 17
     - 1 MOhm
     - 100.57 %
     - 99.98 %
     - +0.057 mV
     - 2.01 kOhm
     - 0.87 kOhm
   * - fast
     - 16
     - 250 kOhm
     - 98.25 %
     - 99.89 %
     - -0.044 mV
     - 5.96 kOhm
     - -0.31 kOhm
   * - fast
     - 16
     - 1 MOhm
     - 99.55 %
     - 99.97 %
     - -0.045 mV
     - 5.76 kOhm
     - -0.31 kOhm

In the model's terms the efficiency is 1 - R_in / R_sh + V_S / (I R_sh)
(section 8). The trim moves V_S and leaves R_in, whose term is at most
2.4 % at 10 nA into 250 kOhm (fast), so at this shunt the residual bias
limits the efficiency. At slow the trim moves the efficiency at 10 nA into
250 kOhm from 96.4 % to 102.3 %. The code is found at 27 C, and at -20 C
its bias lies 0.06 mV above zero, against 0.09 mV below zero at the reset
code. These are settled values. At 10 nA the loop does not settle within
a frame's reset with this shunt (section 7.4).

9.3 Trim register and serial interface
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim register (rtl/trim_register.sv) holds the fields below. Its ports
are listed in section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 58

   * - Field
     - Bits
     - Reset value
     - Function
   * - trim_code
     - 4:0
     - 10000
     - held code of the DAC, offset binary as in the table above, written
       from the chain by a load. rst_n sets it at once, with no
       synchroniser.
   * - chain
     - 4:0
     - 10000
     - serial chain, not read by the DAC. rst_n sets it to the reset code,
       so a load of an unwritten chain leaves the channel untrimmed. Each
       shift moves it one bit toward bit 4, which drives trim_out.

A code is written by the sequence below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 28 30

   * - Step
     - Rising edges of trim_clk
     - trim_load
     - trim_data
     - Result
   * - shift
     - 5
     - low
     - trim_code[4] first, trim_code[0] last
     - the chain takes one bit at each edge
   * - load
     - 1
     - high
     - ignored
     - the chain is copied to trim_code while the load guard is open
       (below), and does not shift

The columns are chained from trim_out to the next column's trim_data, so
a row of N columns is written by 5N shift edges, the code of the last
column first, and one load edge. The interface is timed as below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Value
   * - trim_clk period
     - 100 ns or longer, unrelated to clk
   * - trim_data and trim_load
     - change at most 20 ns after a rising edge of trim_clk, as the
       previous column's trim_out does (timed in the flow)
   * - busy to the load guard
     - a frame closes the guard at once, with no trim_clk edge, and a load
       is taken again from the third rising edge of trim_clk after busy
       falls. rst_n low does the same, counted from its rise.

A load is refused while a frame runs or rst_n is low, also when trim_clk
has stopped. After a frame or a reset, the five shift edges of a write open
the guard again before its load edge. Codes must be written between
frames.

10. Curves
----------

The curves below come from the runs named in their titles.

.. figure:: frame.png

   One frame at 100 nA under the sequencer's RTL, typical corner, extracted
   core (make plots, 2026-12-22).

.. figure:: datasheet_full_well.png

   Output step and end-point INL against photocurrent at the three corners,
   extracted core (make datasheet).

.. figure:: datasheet_bias.png

   Detector bias against photocurrent at the three corners, extracted core
   (make datasheet).

.. figure:: datasheet_wake.png

   Wake at 100 nA, typical corner, extracted core (make datasheet). det
   leaves -50 mV at the release of the preset, the missed wake_det_low row.

.. figure:: model_linearity.png

   Deviation of the output from the end-point line at 216 currents from 5
   to 220 nA, model from the typical corner's parameters (make
   model-records).

.. figure:: model_noise.png

   Noise terms of the two-sample readout at 5 nA and 85 C, model from the
   typical corner's parameters (make model-records).

.. figure:: layout_core.png

   The drawn core: MN1 and MN2 interdigitated with dummies, MP1, MP2 and
   MP5 in common-centroid rows of one unit finger, MP3 and MP4 in rows of
   their own, Cint above the pair (make layout-plot).

11. Layout
----------

The core (unit cell, select and reset switches, Cint) is drawn by
scripts/layout_core.py and measures 125.2 um by 160.8 um. It passes DRC and
LVS in its own sign-off configuration, and its extracted netlist
(capacitance only) replaces its schematic in every channel bench. The
floorplan, the finger patterns and the extracted figures are described in
doc/layout.rst. The sequencer is synthesised and routed by the stock
OpenROAD flow (``make flow``). With the 9-bit phase counter of the 310-cycle
reset, synthesis gives 142 cells (2,165 um2), and after the clock tree,
timing repair and routing the cells cover 3,157 um2, 60 % of the core (the
flow run inside the sign-off run of 2026-12-22 named in section 6).

12. Open items
--------------

The items below stay open, each listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - State
   * - wake_det_low
     - missed. At the release of the preset MN1's gate sits at the
       replica's 5 nA point, so det falls by about n UT ln(I / 5 nA) before
       the loop follows, -150.3 mV at 220 nA and the fast corner against
       the -50 mV limit of the design's own row. The narrower pair of the
       loop-speed sizing, at IC near 1 at 220 nA, deepened it from
       -124.8 mV. Three attempts are recorded in the design notes,
       section 5.
   * - cascode_saturation (D7)
     - at ff and 85 C MP1 and MP3 share one source-gate voltage of MP1 at
       5 nA, 20 to 22 mV less than their two saturation voltages, so no
       cascode bias saturates both (design notes, section 8). vcasp keeps
       MP1 within 3.4 mV of saturation at 220 nA and leaves MP3 in triode
       at 5 nA, where the output copy moves by about 0.05 %.
   * - read_noise (stretch)
     - missed, gates nothing (section 8).
