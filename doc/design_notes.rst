Design failures and their fixes
===============================

1. Unit cell and clamp
----------------------

Each failure met while sizing cmi_core and pd_clamp is listed below with its
cause and fix. The figures come from the block bench
(benches/blocks/cmi_core.sp) on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - Loop gain A reached 0.981 in one of 15 samples at the fast corner
     - Impact ionisation in MN1 (drain at gp, about vdd - 0.35 V) and in MP4
       lifts A from 0.953 at 3.0 V to 0.967 at 3.6 V, so a 19 to 20 ratio of
       2.5 um fingers left 2.8 sigma to 0.99.
     - MP2 and MP4 take 2.45 um fingers, so A is 0.931 by geometry. The
       channel's loop bench then gives 0.961 as the worst of 15 samples at
       fast (make test of 2026-12-21, schematic).
   * - det clamp took photocurrent during wake
     - With w = 1 um and l = 10 um, the off clamp drew 291 pA at the fast
       corner when det dipped to -0.2 V at high photocurrent.
     - A stack of two 0.5 um by 10 um devices draws 58 pA there.
   * - Select and reset switches injected too much charge
     - With w = 0.5 um, nearly all channel charge goes to the 1.5 pF side,
       -2.9 fC from select and -1.7 fC from reset.
     - w = 0.3 um, l = 0.45 um gives -1.6 fC and -1.0 fC.
   * - No fixed vcasp seemed to hold every cascode in saturation
     - With vdd - vcasp = 0.87 V, MP3 left saturation at the fast corner and
       5 nA, where the PMOS source-gate voltage is only 0.33 V.
     - The window run showed that MP3 in triode moves A and the output ratio
       by less than 0.1 %, because MP1 and MP2 stay saturated. vdd - vcasp of
       1.0 V lies inside the window (0.85 to 1.5 V) at every corner.

2. Reference and level shifter
------------------------------

The figures come from the block benches (benches/blocks/bias_ref.sp and
benches/blocks/level_shift.sp) on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The first vcasp generator left MP3 with 27 mV at the fast corner
     - One PMOS diode plus a resistor drop that rises with temperature made
       vdd - vcasp grow at fast, the wrong way, against a vdss of 121 mV.
     - vdd - vcasp is the sum of two weak-inversion PMOS diodes in a stack,
       which follows the PMOS threshold.
   * - Level shifter leaked 4.4 nA at the fast corner
     - A 1 um by 0.13 um LV pair and a wide inverter gave gate current and
       subthreshold current in the off PMOS.
     - Every LV device shrunk to about 0.07 um2 of switched-on gate in all,
       1.1 nA at fast.
   * - A failed operating point went unnoticed in the bias_ref bench
     - At slow with vdd = 3.6 V the operating point failed and ngspice
       started from a transient, so the 5 nA stand-ins had not settled and
       gn_rep_err read 107 mV.
     - itl1 = 1000, and the bench checks that every stand-in carries its own
       current within 1 % before it prints the operating-point figures.
   * - Strong-inversion reference spread
     - A beta multiplier in strong inversion on rhigh spreads 0.4 to 3 times
       typical current over the corners.
     - Weak-inversion beta multiplier (K = 8) on rppd, 0.77 to 1.32 times.

3. Column buffer
----------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - Control-section comparisons wrote stray files
     - In an ngspice control block, ``>`` inside ``let`` is taken as output
       redirection.
     - Comparisons use ``gt``, ``lt``, ``ge`` and ``le``. The channel
       benches do the same (injection bench, latch test).
   * - The kit's own .spiceinit found no OSDI models in the table script
     - It builds the OSDI paths from the environment variable PDK, which
       names another kit on this machine.
     - scripts/gmid.py writes absolute OSDI paths and sets PDK=ihp-sg13g2 for
       its own ngspice run.

4. Channel benches
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The noise bench stopped with "ac input not found"
     - The detector source had no AC value, so .noise had no input.
     - The detector source carries ``ac 1``. The bench's buffer copy has its
       own AC source at its gate.
   * - The read-noise estimate first left out the column buffer
     - The follower's noise on the 2 pF line, integrated from 1 Hz, is
       831 electrons referred to Cint at 85 C, more than the mirror's own
       569 electrons (noise bench, typical at 85 C, schematic, make test of
       2026-12-21).
     - The noise bench adds it from a copy of the buffer on the channel's
       bias line. The stretch row is missed (1,142 electrons at typical and
       1,221 at slow, both at 85 C) and stays printed.
   * - The sleep operating point of the frame benches converged only by
       ngspice's transient fallback
     - In sleep many nodes are held only through off devices (MP6's drain,
       the reference's internal nodes), and gmin and source stepping gave
       up within the default iteration limit. The fallback gave the right
       latch states, but a metastable latch would have gone unseen.
     - The transient benches set itl1 = 1000, and the operating point then
       converges directly.
   * - The planted wake fault was not counted as caught
     - With pre held, measure.py refused the dead record with exit status 1,
       and signoff counts a failing post script as an error, not as a
       missed row (fault run of preset_never_released, 2026-12-22).
     - A sound record of a dead, stuck or unsettled circuit now prints one
       "no figure" line and exits 0, so the row has no value and fails.
       Broken or missing records still exit 1.

5. Unit fingers, wake hand-over and drawn core
----------------------------------------------

Each failure met while moving the mirror to unit fingers, repairing the
wake and drawing the core is listed below with its cause and fix. The
figures come from single-corner runs of ``signoff sim`` named in each row,
on the schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The mirror could not be drawn in common centroid
     - A = 0.931 rested on 2.45 um fingers in MP2 and MP4 against 2.5 um in
       the others, and fingers of two widths cannot share one array.
     - MP1 to MP6 are one unit finger of 1.7 um by 10 um, and A is the
       count ratio 28/30. The first row of section 1 is superseded.
   * - No vcasp saturated the unit cascodes at ff and 85 C
     - MP3 at 5 nA needs vdd - vcasp below about 0.64 V and MP1 at 220 nA
       needs it above about 0.69 V at the fast corner, by the model's
       saturation voltage, so the window is negative for any vcasp (a vcasp
       sweep at the three corners and the crossings).
     - vcasp is re-centred by narrower diodes in bias_ref (w = 150u and
       50u), which lifts vdd - vcasp by about 70 mV at typical and fast.
       The shortfall is split, -30 and -23 mV at fast and -17 and -36 mV at
       fast_wcs (bias_ref block bench), with at least 63 mV of margin at
       typical and slow. Listed as open in the design review.
   * - det still fell to -114 mV at 220 nA when released with the preset
     - At the release MN1's gate sits at the replica's 5 nA point, so det
       must fall by n UT ln(220/5) before MN1 carries the photocurrent. It
       does so in tens of ns on 140 fF, while the loop needs about 3 us
       (excursion bench, attempt 1: -114, -104 and -125 mV at typical, slow
       and fast).
     - Open. Attempt 2, an ideal current source fading over 3 or 8 us in
       place of the clamp, still gave -90 and -75 mV, and the wake took over
       55 us. Attempt 3, a fading wake clamp with a floor regulator that
       drew the missing current from gp into det below about -4 mV, held det
       within -22 to +37 mV at every corner, but was withdrawn (last rows of
       this table). The product keeps attempt 1, and the row wake_det_low is
       listed as missed.
   * - The regulator held det at +31 mV at slow and kicked it to +98 mV
     - Its output had no defined state in sleep, and charging the wake
       clamp's gate at the pd edge coupled into det.
     - The output is held low in sleep and wake, and the wake clamp's gate
       stays at vdd through both.
   * - With the regulator's tail switched off, the DC solver parked the
       loop at zero current
     - The switched-off tail left floating nodes, and the bias bench read
       -81 to -280 mV.
     - The tail stays biased, and the regulator is ended by pulling its
       output low and opening its drain to gp.
   * - Ending the regulator stepped the mirrored current by 7 %
     - With its floor at 0 V and an abrupt end near 70 us, the wake time
       grew to 76 and 86 us.
     - The floor sits about 4 mV below vss, and the end is a slow ramp,
       20 to 56 us after the fall of pre over the corners. The wake time is
       40 to 41 us.
   * - The regulator left the loop's operating point ill-defined
     - Its kill ramp and its drain node run on nA and pA currents, so in the
       static reset state of the DC benches some nodes were defined only by
       leakage. In mismatch samples the operating point fell back to
       ngspice's transient solution, and the loop bench printed A = 62 to 75
       at typical and no figure in other samples, even with a 40 pA leaker
       on the drain node and reltol = 1e-6.
     - The regulator was withdrawn, and pd_clamp keeps the two short clamps
       of attempt 1. Its netlist stays in the project's history. A kill state
       defined by a control level, not by a ramp, would be the next attempt.
   * - The integrating node lost 16 % of the signal after extraction
     - The 30 MP6 fingers were spread over the cascode array, and pout ran
       along every row at 0.3 um from the p5 and vdd tracks, 366 fF of
       wiring in all (frame 4.42 MOhm and capacity 9.17e6 e- at typical,
       extracted).
     - MP6 is a compact group beside the select switch, so pout carries
       6 fF of wiring, and MP3 and MP4 keep their own common centroid. A
       cascode's mismatch hardly moves its current.
   * - The loop benches read the wrong A in a few mismatch samples
     - At 100 nA a cold operating point defeated gmin and source stepping,
       and ngspice's transient fallback stopped before the loop had settled
       (core bench, fast sample 8, extracted, a ratio of 2.25).
     - Both loop benches sweep the photocurrent up from 2.5 nA, so every
       point starts from the last, and hold gn at the swept point.
   * - The mirrored current at 5 nA and 85 C is 7 % above the photocurrent
     - Junction leakage of the gp node adds about 0.34 nA at the fast
       corner (core bench).
     - The running-loop windows of the loop benches allow 10 %, enough to
       pass leakage and still fail a dead or a doubled loop.
   * - LVS found the switch gates unconnected, and DRC found LU.b at the
       switches
     - The sel_h and rst_h labels sat beside their Metal2 buses, and the
       switches lay more than 20 um from a substrate tie.
     - The labels sit on the gate vias, and a vss tie runs up beside the
       capacitor to the switches.

6. Sequencer in the channel benches
-----------------------------------

Each failure met while bringing the sequencer's RTL into the frame and
linearity benches through d_cosim is listed below with its cause and fix.
The figures come from single runs of ``signoff sim`` at the typical corner
on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The frame read 4.65 MOhm, and wake and reset together lasted
       123.5 us instead of 175 us
     - The clock entered the logic through an adc_bridge with a band
       between in_low and in_high, where it gives the logic an unknown
       level. Verilog counts both 0 to x and x to 1 as rising edges, so
       each clock edge that left an analog time point inside the band
       counted twice (half of all edges with 1 ns clock edges, 30 % with
       5 ns).
     - The bridge has one threshold at half of vdd_logic. The phases then
       last exactly 250, 1500, 80 and 20 cycles, and the frame reads
       5.096 MOhm, as with the bench sequence.
   * - The second transient of the linearity bench ran without its logic
     - A d_cosim instance runs its Icarus simulation once, and a second
       ``tran`` in the same deck finds it spent ("This VVP simulation has
       already run and can not be reused").
     - The linearity bench runs its seven frames as one transient, with a
       start every 190 us and the photocurrent stepped in each sleep.
       measure.py splits the record at the sample strobes.
   * - The flow's timing script crashed (segmentation fault) at the slow
       corner once it counted electrical violators
     - OpenSTA's sta::max_slew_violation_count and its twins were called
       on the routed design in the flow's run step (bash scripts/flow.sh,
       2026-12-22). The cause was not analysed further.
     - The script writes report_check_types -violators to a report and
       counts its VIOLATED lines. With a 0.05 ns slew limit forced on the
       routed design it counted 562, and with the Liberty limits 0.
   * - A frame took 4 min instead of 40 s
     - Every edge of the 10 MHz clock is a breakpoint, and the time step
       after a breakpoint starts at a tenth of the next interval, so 1 ns
       edges cost about 28 steps a cycle.
     - The bench clock has 5 ns edges and the RTL benches use KLU, which
       brought a frame to about 2 min 50 s.

7. Model bench
--------------

Each failure met while building the model bench is listed below with its
cause and fix. The figures come from single runs of the model bench with
``signoff sim`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - At the fast corner the bench stopped with "mirror: 8.3e-11 A carried
       for 1e-08 A, so the loop is dead or stuck"
     - A closed-loop sweep point near 10 nA did not converge under the
       tightest tolerances, and ngspice's transient fallback landed on the
       loop's zero-current state, the second operating point of a current
       feedback loop.
     - The closed-loop sweeps run down from 220 nA at reltol 1e-5, so each
       point starts from a running loop. The gn-held runs start from the
       sweep's own point, and a held sweep may drop one point that lies off
       its line. A second such point fails the run.
   * - The model's temperature record reads -1.46 mV at 5 nA and 85 C, and
       the transistors -0.68 mV at the fast corner
     - The record scales the bias and the input resistance with absolute
       temperature from one corner's parameters, and the transistors' bias
       does not follow absolute temperature at the hot end. The cause was
       not analysed further.
     - Not fixed. The datasheet (section 8) says that the temperature
       record shows trends only, and the bias rows are judged on the
       transistors at every corner.

8. Loop speed and the shorter frame
-----------------------------------

The settling of the loop at 5 nA set the reset phase, so the pair, the
mirror and the replica were re-sized for speed. The sizing runs used the
half-to-full step at 5 nA (benches/sizing/settle_5na.sp) at the fast
corner, first on the schematic with the drawn core's wiring on gn and gp
added as capacitors, then on the extracted core. Three sizings were tried.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Sizing
     - Settling at 5 nA, fast corner
     - Margins
   * - Mirror unit 1.7 by 2.5 um (counts 30/28/30), pair 4 fingers of
       2.5 by 10 um
     - 55.5 us on the schematic with 0.1 pF on each of gn and gp
     - A reached 0.9716 in 15 fast samples (sigma 0.015), 0.0034 short of
       0.975
   * - Mirror unit 1.7 by 2 um with A = 26/30, MN1 fingers 2.75 um and MN2
       2.5 um
     - 47.7 us on the schematic with the same wiring, 60.3 us on the first
       extracted core
     - A at most 0.905 and bias -2.83 to +2.28 mV in 45 samples on the
       schematic
   * - Mirror unit 1.7 by 1.5 um, same counts and pair (the final sizing)
     - 47.1 us on the extracted core with the earlier vcasp, 44.1 us with
       vcasp re-centred
     - A at most 0.903 and bias -2.96 to +1.93 mV in 45 samples on the
       extracted core, in the sign-off run of section 6 of the datasheet

Each failure met on the way is listed below with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - A quarter of the mirror's area left A 0.0034 below 0.975 in 15
       samples at the fast corner
     - sigma(A) grew from 0.45 % to 1.5 % with the short unit, and impact
       ionisation in MN1 lifts A by about 0.015 at 3.6 V.
     - A was lowered to 26/30 and MN1 made 10 % wider than MN2, so
       n UT ln(A W1/W2) keeps the bias centred at every temperature. The
       settling time hardly depends on A (57.7 against 55.5 us).
   * - The first extracted core settled in 60.3 us at the fast corner, 7 us
       slower than the schematic with its gn and gp wiring
     - The cascode sources p1, p2 and p5 carried 144 to 166 fF of tracks
       that ran through every mirror row. At ff and 85 C MP3 sits short of
       saturation at 5 nA, so these nodes add a slow pole to the loop.
       Adding their capacitance to the schematic gave the same 10 us.
     - Tracks at a 1 um pitch instead of 0.7 um, trunks at 1.5 um, the
       mirror's gates joined by a poly bar so gp needs no track in the
       mirror rows, and MP3 and MP4 in rows of their own so that gp and gn
       run only through those rows. gp fell from 275 to 136 fF and gn from
       153 to 85 fF, and the settling to 54.7 us, then 47.1 us with the
       1.5 um unit.
   * - The loop bench at the slow corner printed no A for one or two of 15
       samples, with a mirrored current of -60 nA at 5 nA
     - The closed-loop sweep's first point fell back to ngspice's transient
       operating point, which runs only 10 us. The sweep then carried an
       unsettled state, and its 5 nA point came back with a probe current
       that breaks KCL at the cap node.
     - The transient fallback runs 300 us (optran), and the carried check
       and A are taken from the held operating points, each of which must
       return under 10 % of the photocurrent through the hold.
   * - The start-up bench's step check read 92 % of the added 5 nA at
       typical
     - About 4 % of the mirrored current charges the cap node's own
       capacitance while Cint integrates and never reaches the charge
       probe.
     - The step is judged as the ratio of two currents read while Cint
       integrates, so the share cancels.
   * - The model bench stopped at the fast corner with "bias: 1.101e-09 A
       carried for 1e-09 A, so the loop is dead or stuck"
     - At 1 nA junction leakage at 85 C is a tenth of the carried current,
       the edge of the bench's 10 % dead-loop window. The model reads no
       current below 2 nA.
     - The bias sweep stops at 2 nA, the lowest input current of the
       model, and keeps its 10 % window.
   * - With the shorter mirror the replica preset gp 71 to 103 mV low
     - The replica was sized for the 10 um unit.
     - The replica's PMOS moved to L = 0.45 um and its NMOS width to
       310 um. gp_rep lands within 4 to 16 mV and gn_rep within 2 to 7 mV
       of the core's at 5 nA on the schematic.

The cascode bias was re-centred for the new unit (design review, D7). At
ff, 3.6 V and 85 C no fixed vcasp saturates both MP3 at 5 nA and MP1 at
220 nA. vcasp keeps MP1 at the edge of saturation at 220 nA (-3.4 mV
against vdsat) and leaves MP3 107 mV short at 5 nA, where MP3 in triode
moves the output copy by about 0.05 %. A cascode bias that follows the
loop's current was tried on the schematic at the fast corner, as an ideal
source holding vcasp 0.15 V below gp. It left MP1 21 mV short at 220 nA
and 25 mV short at 5 nA, with MP3 4 mV in saturation at 5 nA. The two
margins at 5 nA add to -20 to -22 mV with either bias, because the mirror
diode leaves only vdd - gp, one source-gate voltage of MP1, across MP1 and
MP3 together. No cascode bias can therefore saturate both at 5 nA at that
corner, and the tracking bias was not built.

9. Detector-bias trim
---------------------

The trim changes the mirror ratio A in steps of 1/6 of a mirror unit. Six
units of MP2 (MT) feed 36 equal splitters whose gates sit on vcasp, and the
five code bits steer groups of 1, 2, 4, 8 and 16 splitters into gn or into
a dump diode. Because every part is the same share of a copy of the loop's current,
the step is a ratio, so it moves the bias by about U_T times 0.64 % at any
current in weak inversion and scales with absolute temperature. The step
was sized on the schematic at typical with benches/sizing/trim_step.sp
(0.20 mV at 50 nA and 27 C, 0.23 mV at 85 C). The splitters are 1.7 by
4 um, so the step at code 16, where 16 parts replace 15 others, has a
sigma of about 0.3 step. Each failure met on the way is listed below with
its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - Narrow fingers beside MN1 and MN2 (0.3 um by 40 um, 0.7 % of MN1)
       gave a step that grew 40 % from 27 C to 85 C and fell 32 % at
       -20 C, and varied 35 % between 5 and 200 nA at one temperature
     - The narrow-width threshold shift of the kit's HV NMOS makes the
       current ratio of a 0.3 um finger to MN1's 2.75 um fingers 46 % of
       its drawn ratio at typical and temperature dependent. Fingers wide
       enough to track (1 um, within 5 %) need about 130 um of gate length
       for a 0.7 % step.
     - The step is taken from the mirror instead, as an equal split of
       MP2 units, whose ratio holds over temperature and current.
   * - The splitters' drain leakage, with their wells on vdd, added
       0.5 mV to the bias at 5 nA, ff and 85 C
     - About 5 pA per splitter of drain to well current at 3 V of reverse
       bias, into gn, against 28 pA of current per splitter at 5 nA.
     - The splitters share one well tied to their common source q, so their
       leakage comes out of the split current and divides with it.
   * - At 5 nA, ff and 85 C the bias sat 1.0 mV above its 50 nA value on
       the schematic (0.43 mV on the extracted core), a term no single code
       can null
     - Impact ionisation in MN1, whose drain sat at gp, 3.4 V: 0.12 nA of
       substrate current at 5 nA (2.3 %). MP4's drain to well current
       (0.11 nA, bulk at vdd) added to gn as well.
     - MN3 holds MN1's drain about 1.1 V below vdd, and MP3 and MP4 sit in
       wells tied to their sources (MP6 did too at first, see below). The
       offset fell to 0.28 mV on the schematic. MN1's fingers went from 2.75 to 2.805 um to centre
       the bias again, because MN1's lower drain voltage moved it by
       -0.5 mV.
   * - The trim still put 22 pA more than its share into gn at 5 nA, ff
       and 85 C (0.45 % of 5 nA)
     - The splitters' drain leakage grows with their reverse bias, and the
       steered drains sat at gn (0.3 V) while the dumped ones sat one PMOS
       threshold up (about 1 V) behind PMOS dump switches.
     - The dump is an NMOS diode (MX) that sits near gn's voltage, reached
       through NMOS switches on the complement lines, which the shifters'
       latches give for free. The nominal residual at fast moved from
       +0.149 to -0.073 mV.
   * - With the cascodes in wells on their sources, the injection bench
       read -60 mV on det and 69 % of the photocurrent at the end of reset
     - The wells float in power-down, and p2 sank to 0.1 V. At wake MP4
       stayed off while MP2's few nA lifted p2 and its well, so gn was
       starved after the preset's release.
     - p2 and p5 are held at vdd in power-down by small PMOS clamps on
       pd_hb, as gp is, and MP6 went back to a well on vdd. MP3 went back
       to vdd for a while too, but then the operating points of the trim
       search and the bias bench no longer converged directly and fell back
       to transient ones, five times slower, so MP3's well is on p1 again.
       A clamp on p1 was tried and removed, because it did not help.
   * - The excursion bench prints no figures at fast: its dark frame ends
       reset with 2.22 nA in the loop against the bench's 2 nA allowance
       for a running loop (1.96 nA before the trim, 2.12 nA before q was
       held at vdd in power-down)
     - With MP3's well on p1 the loop in the dark sheds the preset's
       current more slowly, and q's charge adds to it. With MP3's well on
       vdd the dark frame read 1.98 nA, but the trim search then took five
       times longer, beyond the time CI allows.
     - Open, on the pending list (wake_det_high). The bench's allowance was
       not changed.
   * - In a frame that follows a long power-down the trim's share did
       not reach gn. On the schematic at typical and 5 nA the bias read
       -5.26 mV at the end of reset and -5.05 mV over integration, and at
       50 nA the codes moved the bias by 0.36 mV instead of 6.2 mV. The
       bias bench, held in reset, and the start-up bench, whose frame
       followed 60 us awake, did not show it.
     - q fell to its leakage level (0.36 V) in power-down. At wake the
       start-up kick pulls about ten times the sink's current through MNC
       in bias_ref, and vcasp fell 145 mV past its point. The splitters
       follow vcasp, so q went below 0 V and was left there, and only MT's
       current (1 nA at 5 nA) lifted its 0.3 to 0.5 pF again, over
       milliseconds. A clamp of q to vdd alone left q at 2.51 V against
       its 2.79 V point at the release of the preset, for the same reason.
     - q is held at vdd in power-down (MCQ, as p2 and p5 are), and 1 pF
       from vcasp to vdd in bias_ref removes the overshoot (0.5 pF left
       117 mV at fast). q then falls to its point through the splitters
       while the preset still holds gn, within 0.01 V by the release at
       typical on the schematic. With no mismatch, the frame bias at
       typical on the extracted core read -0.23 to +0.15 mV, and the codes
       spanned 6.2 mV in a frame from sleep at 50 nA. The start-up bench now frames from the sleep operating point,
       the frame_bias bench holds the bias over integration at 5, 10 and
       200 nA, and the injection bench reads its efficiency over the same
       window. The channel adds the capacitance of the q well's junction to
       the substrate, which the extraction leaves out.
   * - INL at ff, 3.0 V and 85 C read 0.329 % FS on the extracted core
       (the earlier core 0.511 %), against 0.5 %, and the linearity rows
       ran only at the three locked corners
     - MP6's well was on vdd, so its body effect held p5 above p1 (58 mV
       at that crossing), and MP5 left saturation before MP1 at high
       current, when the mirror's saturation voltage grows at 85 C.
     - MP6 sits in a well on p5, which its clamp MC5 holds at vdd in
       power-down, and the side ties of its well rise to the p5 bar. The
       crossing gives 0.056 % FS and 1.055e7 electrons (``signoff sim
       signoff/channel.toml linearity --corner fast --at vdd=3.0 --at
       vdd_logic=1.08``), and it is a row of the configuration
       (integral_nonlinearity_fast_low).
   * - The well junction of q, taken as the kit's ddnwpsub diode on the
       channel's q port, stopped the frame and linearity benches at slow
       with no operating point, and a plain diode with ddnwpsub's
       parameters did the same
     - ngspice's transient operating point reported trouble at the
       junction diode at -20 C.
     - The junction is a 131 fF capacitor from ddnwpsub's area and
       perimeter terms at q's voltage in a frame. Its leakage, about 20 pA
       at 85 C by the same terms, is left out.
   * - After the clamp and the capacitor were added, the bias, loop and trim
       benches withheld their figures in one slow sample each, and the new
       frame bench in 22 of 45 runs
     - Adding devices draws new mismatch samples, and MP5 against MP1 alone
       has a sigma of 2.3 % at slow, so a sample read 188 nA for 200 nA
       against the checks' 5 % and 1 nA. The frame bench first read the
       carried current over integration, where the cap node's own
       capacitance takes 4 to 6 %.
     - The bias bench and the trim search hold the carried current within
       10 % and 1 nA, as the loop bench did already, and the frame bench
       reads it over the last 5 us of reset. A clamp left on takes the
       whole photocurrent, far outside either window.
   * - The start-up bench from the sleep operating point withheld its
       figure at slow, on the earlier core too
     - On the extracted core at slow, MP1 carries 5.63 nA at the end of
       reset while MN1 carries 5.00 nA, so the output copy reads 12 % high
       (4.998 nA on the schematic, 0.965 of the photocurrent after 60 us
       awake). MP3 passes 5.22 nA of MP1's current. The path of the rest
       was not found.
     - The bench judges the loop by the mirrored current within 10 % and
       1 nA at the end of reset, as the loop bench does, and by the rise
       of the integrated current over the 5 nA step, in which an offset
       cancels. The offset itself is open.
   * - A load on the first trim_clk edge after reset, or a lone load edge
       in a frame with trim_clk stopped, changed the held code
     - The chain reset to 0, and the load guard followed busy only on
       trim_clk edges.
     - The chain resets to code 16, and a running frame or reset closes
       the guard at once.
   * - The frame and linearity benches lost their figures once the trim
       register joined the RTL
     - d_cosim binds the first top module that Icarus reports, and the
       column logic's top sorts ahead of the sequencer's wrapper.
     - Both decks compile with -s sequencer_cosim.

The row trimmed_bias (within 0.5 mV from 5 to 200 nA at the code found at
test) is missed in the samples with the largest untrimmed bias. The
pair's threshold mismatch gives a bias that stays fixed over temperature
and current, while the trim's step scales with absolute temperature and
grows 1.3 times from 50 to 200 nA, where MN1 is near moderate inversion.
A code found at 27 C and 50 nA therefore leaves about half of that term
at 85 C and 200 nA. Three attempts are recorded.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Attempt
     - Result
   * - Narrow fingers beside MN1 and MN2, as first planned
     - Rejected before it was drawn: the step moved 40 % over temperature
       (first failure above).
   * - The mirror split, searched at 50 nA (built)
     - On the schematic with the earlier dump, 15 samples a corner: worst
       +0.54 mV at typical, -0.51 mV at slow and +0.96 and -0.71 mV at
       fast, the misses at 200 nA in the samples with the largest
       untrimmed bias (fast sample 6, -1.91 mV untrimmed, code 26).
   * - The same trim searched at 100 nA, or on the worst bias from 50 to
       200 nA at 27 C
     - Worked from the 45 samples' records (their sweeps at test and at the
       corner, each code's bias moved by its measured step): -0.41 to
       +0.41 mV at fast but -0.63 to +0.50 mV at slow, so no better, and
       not built.
