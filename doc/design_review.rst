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

6. Review of the trim plan
--------------------------

The plan's paragraphs on the detector-bias trim were reviewed by one
reviewer who had no part in them (G3 to G6), together with the column-pitch
plan's finding on the trim's wiring (H4). The built trim differs from the
plan in one point: its step is an equal split of mirror units instead of
narrow fingers beside the pair, because narrow fingers did not track
temperature (design notes, section 9). The table gives each finding with
what was built and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G3
     - A trim on MN1 alone moves det one way only, and 4 bits do not span
       the range at -20 C.
     - high
     - Five bits in offset binary with the untrimmed channel at code 16,
       so the trim moves det both ways (16 steps down, 15 up). The step is
       0.2 mV at 27 C and 50 nA.
     - trim_step and trimmed_bias rows (an edge code prints no figure)
   * - G4
     - Binary groups of small fingers are not monotonic in 45 samples.
     - high
     - The groups are made of identical splitters, 1.7 by 4 um each, whose
       gates sit on vcasp and so add no load to the loop. The step at code
       16 has a sigma of about 0.3 step. The trim is monotonic by matching,
       not by construction: a thermometer decoder for 31 lines would add
       about 250 devices to every channel transient, and 320 static devices
       were measured to double the frame run.
     - trim_monotonic row (worst DNL in every sample), and the planted
       fault trim_lines_swapped, caught in the 17 samples it ran but not
       in CI (pending list)
   * - G5
     - One code per corner hides the trim's temperature error, and the
       85 C leakage breaks a tight row at 5 nA.
     - high
     - The search finds the code at 27 C and 3.3 V for each process and
       sample, and judges it at the corner's own supply and temperature.
       The largest 5 nA term at ff and 85 C was impact ionisation in MN1
       and drain leakage of MP4 into gn, both cut at their source (MN3,
       MP4 in a well on its source). The part of the offset that does not
       scale with temperature (threshold mismatch of the pair) stays, and
       it grows further at 200 nA, where the pair is in moderate inversion.
     - trimmed_bias row
   * - G6
     - The trim register and its level shifters were outside every
       power-down figure.
     - medium
     - The shifters are in the channel and counted by the power bench on
       transistors. The register, simulated from the kit's standard-cell
       netlist at ff and 85 C, draws 401 nA, four times the channel's
       power-down limit, so it is not counted and stays open.
     - power bench (shifters), trim register block bench (register)
   * - H4
     - A trim DAC drawn as its own leaf loads the loop.
     - high
     - The trim's devices sit in the core. Its only nets on the loop's
       nodes are gp (MT's gates, 6 units) and gn (two splitter drains and
       five small switches). The decoder is not needed, and the five
       shifters form the leaf trim_ctrl.
     - core extraction (gn and gp), datasheet settle case

Once the trim worked on the schematic, one reader who had no part in it
worked its failing cases: the range against mismatch and temperature, a
code changed during a frame, and the chain's reset and load. The reader
ran the trim search with 15 samples at each corner, transients of a code
changed in a frame, and an own Icarus testbench of the register, all on
the schematic. The findings and what was done follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The residual bias after trim reached +0.96 mV (fast, sample 6,
       200 nA) and -0.71 mV (fast, sample 13). The untrimmed bias of
       sample 6 stays at -1.91 mV from -20 to 85 C and from 5 to 200 nA,
       so it is threshold mismatch of the pair, while the trim's step
       scales with absolute temperature and grows 1.3 times from 50 to
       200 nA as MN1 leaves weak inversion.
     - high
     - Open. The residual is about half of the untrimmed threshold term at
       85 C and 200 nA, so the row needs less pair mismatch or a pair in
       weak inversion at 200 nA, both at the cost of the loop's speed
       (design notes, section 9).
     - trimmed_bias row, on the pending list
   * - T2
     - A lone load edge with trim_clk stopped changed the code in a frame,
       because the hold synchroniser moves only on trim_clk. A code step
       in the integration moved the charge by 2.5 %.
     - high
     - A running frame or reset clears the load guard at once, and it
       opens on the second trim_clk edge after both have gone.
     - trim register testbench (lone load in a frame)
   * - T3
     - The register draws 390 to 401 nA at ff, 1.32 V and 85 C.
     - high
     - Open, as G6.
     - trim register block bench, on the pending list
   * - T4
     - At 5 nA, ff and 85 C the trim put 22 pA more than its share into
       gn (0.45 % of 5 nA against a budget of 0.2 %).
     - medium
     - The splitters' drain leakage depends on their drain voltage, which
       was 0.3 V in gn and about 1 V in the dump. The dump is now an NMOS
       diode near gn's voltage, reached through NMOS switches on the
       complement lines, and the nominal residual at fast moved from
       +0.149 to -0.073 mV on the schematic.
     - trimmed_bias row
   * - T5
     - The mean step is at most 0.242 mV at 85 C, but single steps reach
       0.26 to 0.36 mV in the fast samples.
     - medium
     - The row judges the mean step. The largest step is printed as well
       (trim_step_max_mv), because binary groups of matched splitters
       leave each step within its matching, not exactly equal.
     - trim bench figures
   * - T6
     - A load on the first edge after reset loaded code 0, the lowest
       bias, instead of the untrimmed code.
     - medium
     - The chain resets to code 16 too, and the load guard stays closed
       until the second trim_clk edge after reset.
     - trim register testbench (load on the first edge after reset)
   * - T7
     - A refused load is silent, because trim_out shows the chain, not the
       held code.
     - low
     - Not changed. The datasheet says that codes are written between
       frames.
     - none
   * - T8
     - The range is lopsided, +2.62 mV above code 16 and -3.08 mV below,
       at 27 C and 50 nA.
     - low
     - Not changed. Every sample found its code with at least 5 codes to
       spare.
     - trimmed_bias row (an edge code prints no figure)
   * - T9
     - Without vdd_logic the shifters settle near code 0.
     - low
     - Not changed, because the register drives the pins before a frame.
     - none

Frames from the sleep operating point and the linearity frames at a
crossing, run on the drawn core after the trim had landed, showed two more
failing cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - After a long power-down the trim's source q started low, so the
       frame bias missed 5 mV.
     - high
     - q held at vdd in sleep, 1 pF on vcasp against its wake overshoot.
     - frame_bias rows, loop_startup, injection_efficiency
   * - K2
     - At ff, 3.0 V and 85 C, MP6's body effect left MP5 short of
       saturation at 220 nA, and INL reached 0.51 %.
     - medium
     - MP6's well tied to p5.
     - integral_nonlinearity_fast_low row
