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
