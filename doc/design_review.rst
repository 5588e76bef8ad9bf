Design review of the channel plan
=================================

1. Findings
-----------

The plan was reviewed before circuit design by working concrete cases by hand
through it. No simulation was run in the review. A second reading of the plan
added the cases S1 and S2. The table below gives each failing case, its
severity, the fix taken and the bench and row that cover it. Figures in the
Fix column come from the block benches and from ``make crossings`` of
2026-12-21, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Frame from sleep at 5 nA into 20 MOhm at slow. With the mirror gates
       parked at the rails, MN1 carries about 40 pA, gp needs milliseconds
       to come down and the 8 us window integrates nothing.
     - serious
     - Clamp parks at the rails in sleep only. During wake (pre) gn and gp
       are held at a reference-fed replica of the loop.
     - startup bench, row loop_startup; linearity bench (every frame starts
       from sleep); wake bench, row wake_time
   * - R2
     - Margin of A to 0.99 at 5 nA and -20 C. The mirror is in weak
       inversion there, so a 290 um2 mirror gives sigma(dA) near 1 %.
     - serious
     - A = 0.95 by a 19 to 20 finger ratio, MP1 and MP2 at 475 to 500 um2.
     - loop bench, row loop_gain, 15 samples at each corner
   * - R3
     - Charge capacity and wake read from Cint's voltage depend on the
       corner's capacitance and miss the charge delivered.
     - serious
     - Cint's lower plate is the port cap_b and the reset switch lies across
       Cint. Benches integrate the current of a 0 V source on cap_b.
     - linearity bench, rows charge_capacity and integral_nonlinearity;
       wake bench, row wake_time
   * - R4
     - Detector-bias budget did not close by its own formulas.
     - minor
     - Source-referred terms with the inversion factor on both ratio terms,
       pair in weak inversion up to 200 nA.
     - bias bench, rows detector_bias_high and detector_bias_low, 15 samples
   * - R5
     - Pair length of 36 um outside the HV models' range (0.45 to 10 um).
     - minor
     - L = 10 um at W/L = 4. Every device stays within the range.
     - gm/ID tables swept only within the range (scripts/gmid.py)
   * - R6
     - Follower headroom at 3.0 V, ss, -20 C with the bcs capacitor needs
       abs(V_GS) of the follower below 1.4 V.
     - minor
     - Follower sized for the limit, abs(V_GS) 0.82 V at 8 uA at slow.
     - col_buffer block bench (vgs_max_v) at slow and at the slow_bcs
       crossing (make crossings)
   * - R7
     - The det clamp conducts when det dips below -V_T during start-up.
     - minor
     - Long-L clamp at first. The replica did not keep det near zero
       (finding D1), so det is now held through wake by short clamps and
       released with the preset.
     - startup bench, row loop_startup
   * - R8
     - Read noise was understated. MP1 and MP5 each add full shot noise.
     - minor
     - Explicit noise budget, about 900 electrons with kTC.
     - noise bench, stretch row read_noise
   * - R9
     - Thin-oxide gate tunnelling of the level shifters in power-down.
     - minor
     - Own line in the power-down budget, small LV devices.
     - power bench, row powerdown_current at the fast corner
   * - R10
     - Reference current spread on rhigh, 0.4 to 3 times typical.
     - minor
     - Weak-inversion beta multiplier on rppd, 0.77 to 1.32 times typical
       current. Start-up and slew still checked at slow.
     - startup bench, row reference_startup; wake bench, row wake_time
   * - R11
     - A free-running 10 MHz clock in the sequencer costs sleep current.
     - minor
     - Clock gated in sleep except for the start synchroniser.
     - sequencer testbench (the gated clock does not toggle in sleep,
       rows sequencer_failures and sequencer_checks)
   * - R12
     - Level shifter at vdd_logic = 1.08 V against vdd = 3.6 V.
     - minor
     - Small LV pair against weak cross-coupled PMOS. 3.9 ns rising and
       5.2 ns falling at the crossing.
     - level_shift block bench at the slow_high crossing (make crossings)
   * - R13
     - Low-shunt detector (250 kOhm) loses efficiency at low current.
     - minor
     - Datasheet case, stated plainly: 39 to 65 % at 10 nA at the end of
       reset, 95 % at 100 nA.
     - datasheet, section 7.4 (make datasheet and make model-records)
   * - S1
     - The 5 nA replica cannot charge gn and gp during wake. gp needs
       1.25 pC, and 5 nA gives 0.125 pC in 25 us.
     - serious
     - Held by the charge count alone, not simulated with a 5 nA replica.
       Replica runs at 0.5 uA (gp side) and 0.25 uA (gn side) with devices
       scaled at L = 1 um that keep the 5 nA gate voltages within 16 mV. It
       presets gn and gp within 10 mV in 7.8 us at slow.
     - bias_ref block bench (rep_settle_us); startup bench, row
       loop_startup
   * - S2
     - A 25 us reset is too short for the loop to settle at 5 nA. The gp
       and gn time constants are 17 us and 7 us, and the loop starts from
       the replica's current.
     - serious
     - Reset lengthened to 150 us, so a frame is 185 us from wake. The wake
       limit stays at 100 nA.
     - startup bench, row loop_startup; linearity bench at 5 nA. A copy of
       the startup bench with a 25 us reset gave -5.07 mV at slow and
       +3.1 mV at fast (schematic), so the case held.

2. Changes to the plan
----------------------

Design work changed the plan in the points below. The first seven were
reviewed with the first cut (section 3). The next three came with the
repairs of that review, and the last two with the sequencer. Those five
were reviewed in section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - pd_clamp takes pd_hb and pre_hb
     - gp sits 0.3 to 0.8 V below vdd, so its clamp and preset switches are
       PMOS and need the complements, which the level shifters provide.
   * - The channel brings cap_b out as a port
     - Benches return it to vss through their own 0 V source to read the
       integrated charge.
   * - A = 0.931 instead of 0.95
     - Impact ionisation lifts A by about 0.015 at the fast corner and
       3.6 V. MP2 and MP4 took 2.45 um fingers, later replaced by the
       count ratio of one unit finger (A = 28/30).
   * - Weak-inversion beta multiplier on rppd
     - 0.77 to 1.32 times typical current over the corners, against 0.4 to
       3 times for strong inversion on rhigh.
   * - vcasp from two stacked weak-inversion PMOS diodes
     - It follows the PMOS threshold over corners and temperature.
   * - Replica at 0.5 and 0.25 uA, reset of 150 us
     - Cases S1 and S2.
   * - Follower gain 0.999 instead of 0.97
     - The follower's bulk is tied to its own source, so the transimpedance
       is 5.11 MOhm at typical, within the function rows' windows.
   * - A = 28/30 by the count of one unit finger, MP3 to MP6 of the same
       unit
     - Finding D3. The mirror and its cascodes share one finger, 1.7 um by
       10 um, so both arrays are drawn in common centroid.
   * - det clamped through wake and released with the replica preset
     - Finding D1. Two short clamps, on pd_h and on pre_h, replace the long
       stack on pd_h.
   * - MP6 drawn as a compact group beside the select switch
     - Spread over the cascode array, its drain net pout carried 366 fF and
       took 16 % of the integrated current. MP3 and MP4 keep their own
       common centroid.
   * - The frame and linearity benches run the sequencer's RTL through
       d_cosim, and the linearity bench runs its seven frames as one
       transient
     - Every function row then comes from the channel with its logic. A
       d_cosim instance runs once per deck, so one transient carries all
       seven frames, and the held output is read at the sample strobe.
   * - The bench clock has 5 ns edges and enters the logic at one threshold
     - A band between in_low and in_high gave the logic an unknown level on
       each edge, which Verilog counted as a second rising edge (design
       notes, section 6).

3. Review of the first cut
--------------------------

The first cut was reviewed by reading the specification, the cells, the
benches and the project's documents, with three short simulations. The
table below gives each finding, its severity, the fix taken and the run
that covers it. Rows marked open are listed in signoff/pending. Figures
come from the sign-off run of ``make test`` on 2026-12-22 unless a bench run
is named, extracted where the core is part of the run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every wake threw det to -0.28 to -0.45 V, because the long det clamp
       opened on the pd edge and put about 40 fC on det.
     - serious
     - Partly fixed, open. det is held through wake by two short clamps and
       released with the replica preset, which takes the excursion to
       -104 to -125 mV at 220 nA and +24 to +36 mV in the dark. At the
       release MN1's gate sits at the 5 nA point, so det must fall by
       n UT ln(I/5 nA) before the loop follows. A floor regulator that drew
       the photocurrent from gp met the +-50 mV row in transient but left
       the loop's operating point ill-defined in mismatch samples and was
       withdrawn (design notes, section 5).
     - excursion bench, rows wake_det_high (met) and wake_det_low (missed,
       pending)
   * - D2
     - Settling rows passed on a dead circuit (wake_us 1.43 with pre held,
       startup_us 1.00 with a dead reference, gain_max near 0).
     - serious
     - Each settling figure is printed only when the final value lies in
       its window (mirrored current within 5 % of 100 nA, probe current
       within a factor of two of 1 uA). The loop, frame, linearity, power
       and start-up benches first check that the loop carries the
       photocurrent. A dead record gives no figure, so its row fails. One
       case is a listed miss: with pre held at 5 nA the start-up bench
       still prints loop_vdet_mv.
     - tests of scripts/measure.py; fault preset_never_released on
       wake_time; wake, startup and loop benches. The excursion bench
       printed no det figure on a copy with vcasp tied to vdd (2.4 pA
       mirrored at the end of reset, typical, ``signoff sim`` on
       2026-12-22).
   * - D3
     - A was set by a finger-width step, so the mirror could not be drawn
       in common centroid.
     - serious
     - One unit finger for MP1 to MP6 and one for MN1 and MN2. A = 28/30
       by count, drawn in common centroid. The worst sample of A is given
       in the README.
     - loop_gain on the extracted core; core_loop_gain in the core's own
       configuration
   * - D4
     - The frame and linearity steps started 100 ns after the rst edge and
       missed 0.9 % of the integration, and charge and voltage used two
       windows.
     - serious
     - One measurement in scripts/measure.py reads the reset level at the
       rst edge and both the output step and the charge over one window.
       A known-answer deck, an ideal current into an ideal capacitor, gives
       I T / C within 0.0002 %.
     - frame and linearity benches; test of tests/cases/ideal_frame.sp
   * - D5
     - Power-down current was read only before the first frame.
     - serious
     - The figure is the worse of the sleep before and the sleep after a
       frame at 200 nA, both supplies and the four control sources counted.
     - powerdown_current
   * - D6
     - The read-noise estimate used the buffer's noise from 1 Hz and full
       kTC, unlike the two-sample readout.
     - minor
     - The model weights each term as the two-sample readout does and
       says which it keeps: the mirror's noise over T_int and the
       follower's noise weighted by 4 sin^2(pi f T), with kTC cancelled,
       1,380 to 1,621 electrons at 5 nA and 85 C. The stretch row still
       prints the noise bench's estimate, which adds kTC, and both miss the
       1,000 electron goal (datasheet, section 8).
     - model's noise record (make model-records), model bench
   * - D7
     - vcasp left MP1 and MP3 short of saturation at fast_low and fast_wcs.
     - minor
     - Open. vcasp is re-centred, but with the unit cascode no single vcasp
       saturates both MP3 at 5 nA and MP1 at 220 nA at ff and 85 C. The
       shortfall is split, at worst -36 mV (fast_wcs), and A moves by less
       than 0.1 %.
     - bias_ref block bench at the crossings (make crossings)
   * - D8
     - In the dark the preset leaves det positive, and below 5 nA the loop
       settles more slowly than the reset.
     - minor
     - det reaches +36 mV in the dark at fast (excursion bench). The loop's
       settling time against current is stated in the datasheet (section
       7): 216 us at 5 nA and the fast corner, longer than the reset.
     - datasheet case settle (make datasheet)
   * - D9
     - Integration can start only 175 us after wake at 5 nA.
     - minor
     - The time from the fall of pd to a settled loop is stated in the
       datasheet (section 7): 77 to 165 us at 5 nA, 34 to 37 us at 100 nA.
     - datasheet case integration_start (make datasheet)
   * - D10
     - The plan's changes had no independent review.
     - minor
     - This section reviews the first seven changes of section 2, and
       section 4 the other five.
     - section 4

4. Review of the later changes
------------------------------

The last five changes of section 2 were reviewed by one reviewer who had no
part in them, reading the specification, the plan, the cells, the RTL, the
benches and the project's documents, with single-corner runs of its own
(the typical and slow corners, no mismatch samples, extracted core). The
power, injection, loop, bias, noise and start-up benches, DRC, LVS and the
flow were not rerun in the review, and the model was not reviewed. The
table below gives each finding, its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The linearity measurement made one frame per sample strobe and never
       compared the count with the seven starts, so a record with the
       100 nA frame cut out still gave figures.
     - medium
     - ``measure.py frames --count 7`` gives no figure unless every started
       frame is read.
     - tests of scripts/measure.py (a frame lost from the middle of a
       record)
   * - E2
     - The linearity bench takes 21 to 22 min a corner under the RTL,
       close to signoff's default limit of 30 min a run.
     - medium
     - The bench allows 60 min, and the README gives the measured CI time.
     - channel configuration, linearity bench
   * - E3
     - vcasp settles in 15 us at slow, three times the plan's 5 us, because
       the unit cascodes put about 3 pF on it. The bias_ref block bench
       stood it in with 1 pF and read 4.25 us.
     - medium
     - The block bench loads vcasp with 3.2 pF. The pre release at 25 us
       still comes about 10 us after vcasp settles, and the wake rows are
       met on the channel, whose vcasp carries the extracted core.
     - wake bench (wake_time), bias_ref block bench
   * - E4
     - The sequencer had no busy output, although the plan's port list
       gives one, so a start dropped during a frame left no trace.
     - medium
     - busy is a registered output, high from the fall of pd to its rise.
       A start is taken only while busy is low, and the minimum start
       period was 1,851 cycles, and is 661 with the shorter reset (datasheet, section 5).
     - sequencer testbench (busy against pd in every cycle, at both
       edges of every frame)
   * - E5
     - The d_cosim benches solved their operating point with every logic
       output at 0, so the channel was awake at time zero and the first
       frame woke 1.25 us after it.
     - low
     - The first start comes 4 us after the release of rst_n, so the frame
       wakes from a settled sleep.
     - frame and linearity benches
   * - E6
     - The flow's violations figure left out slew, capacitance and fanout
       violators.
     - low
     - The timing script counts every violator line of
       report_check_types at each corner, and the counts of both corners
       add to the figure.
     - tests of scripts/flow_figures.py, flow bench
   * - E7
     - The README still described the sequencer as not built.
     - low
     - The README follows the datasheet.
     - README


5. Review of the drawn core and of the loop-speed plan
------------------------------------------------------

The landed channel with its drawn core, model, sequencer and datasheet was
reviewed by one reviewer who had no part in it (findings F1 to F5), and the
plan's paragraphs on loop speed by another (G1, G2 and G7). The table gives
each finding with its fix and the run that covers it. Figures are from the
extracted core unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The injection and bias benches printed passing figures with the
       preset or the det clamp left on, because the photocurrent then
       flows into the clamp and i(vin) still counts it.
     - high
     - The injection bench prints its figures only where the mirrored
       current is within 5 % and 1 nA of the photocurrent. The bias bench
       does the same at every point of its sweep. With the wake clamp's
       gate swapped to pre_hb the bias bench printed no bias in each of the
       20 samples that finished in a fault run of its row, which was
       stopped because a sample at slow stalled in source stepping.
     - faults preset_held_injection (injection_efficiency) and
       det_clamp_swapped (loop_startup)
   * - F2
     - The loop settled at 5 nA in 125 to 216 us, so 150 us of the 185 us
       frame was reset.
     - high
     - Mirror unit 1.7 by 1.5 um with A = 26/30, pair 4 fingers of 2.75
       and 2.5 by 10 um, gp's wiring cut from 773 to 136 fF (design notes,
       section 8). The datasheet's settle case gives 27.3, 19.5 and 44.1 us
       at typical, slow and fast, and the integration-start case 40.4, 41.8
       and 50.4 us from the fall of pd. Reset is now 310 cycles.
     - datasheet settle and integration-start cases, loop and core rows
       with samples, frame timing
   * - F3
     - The core row ran its samples at typical only.
     - medium
     - The locked row names typical, slow and fast, 15 samples each.
     - core configuration (core_loop_gain)
   * - F4
     - The start-up bench printed loop_vdet_mv with pre held through the
       frame, because the held replica carries about 5 nA.
     - medium
     - 5 nA more is added 5 us after rst falls, and the bias is printed
       only where the integrated current doubles within 10 %. With pre held
       the bench prints no loop_vdet_mv at typical and fast (step ratio
       -0.04 and -0.07).
     - start-up bench (loop_startup), run by hand on a copy with pre held
   * - F5
     - Datasheet 7.4 printed the 10 nA model value with a stray "0", and
       the model's two-sample noise describes a reset-level sample that
       the sequencer does not take.
     - low
     - The stray "0" is gone from the re-run table. Section 8 of the
       datasheet now says that the sequencer strobes once, so the
       two-sample estimate assumes a reset-level read that the channel
       does not take, and a single-strobe readout carries the kTC term.
     - datasheet
   * - G1
     - A fourfold shrink alone still misses 50 us at the fast corner once
       the drawn wiring is counted.
     - high
     - The sizing deck carries gn and gp wiring, the mirror unit is
       a seventh of its earlier area, and the settle case is judged on the
       extracted core (44.1 us at fast).
     - datasheet settle case, sizing deck
   * - G2
     - A shorter pair turns the bias positive, because MN1's drain sits
       near vdd and MN2's at gn.
     - medium
     - The pair keeps L = 10 um and only its width shrinks, and MN1's
       10 % wider fingers centre the n UT ln(A) term instead.
     - bias rows with samples
   * - G7
     - The reset margin was written two ways.
     - low
     - Reset is 1.2 times the loop's 1 % time from the fall of pre at 5 nA
       at the fast corner: 25.4 us measured, 31 us (310 cycles) set.
     - sequencer testbench (reset length), frame timing in the datasheet
