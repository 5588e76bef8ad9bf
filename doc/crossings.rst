Corner crossings
================

1. Crossing corners
-------------------

The locked corners move process, supply and temperature together. Each
block's own bench, the whole frame and the start-up bench were also run once
at the crossings below by ``make crossings`` on 2026-12-22 (commit eb1cc57,
no mismatch), with the extracted core in every bench that holds it and the
frame driven by the sequencer's RTL. Section 2 gives those figures. The
corners are defined in benches/crossings/crossings.toml.

The crossings were not re-run after the loop-speed sizing (mirror unit
1.7 by 1.5 um, A = 26/30, 310-cycle reset), so every figure below is from
the earlier sizing. Of the new design only the replica and vcasp were
checked at fast_low, fast_wcs, slow_high and slow_bcs, on stand-ins of the
core while bias_ref was sized (design notes, section 8), and the block
benches of cmi_core and bias_ref, with the 31 us reset and the new
stand-ins, were run at the typical corner only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
     - vdd_logic
     - What it stresses
   * - fast_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - 1.08 V
     - fast and hot at low supply
   * - slow_high
     - ss
     - 3.6 V
     - -20 C
     - wcs
     - 1.08 V
     - level shifter at 1.08 V against 3.6 V (review finding R12)
   * - slow_bcs
     - ss
     - 3.0 V
     - -20 C
     - bcs
     - 1.08 V
     - follower headroom with the smallest Cint (review finding R6)
   * - fast_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs
     - 1.32 V
     - passives against transistors

2. Results
----------

Every block kept working at every crossing, and every figure that carries a
row of the specification met it. The table gives the figures that carry a
row or a block target.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - fast_low
     - slow_high
     - slow_bcs
     - fast_wcs
   * - frame transimpedance_mohm
     - 4.27 to 6.4
     - 5.62
     - 4.68
     - 5.63
     - 4.70
   * - startup loop_vdet_mv
     - -5 to 5
     - -1.23
     - -0.90
     - -1.17
     - -0.60
   * - startup startup_us
     - at most 20
     - 1.79
     - 1.92
     - 1.82
     - 1.92
   * - cmi_core gain_max
     - at most 0.99
     - 0.935
     - 0.942
     - 0.934
     - 0.949
   * - cmi_core vdet_min_mv and vdet_max_mv
     - -5 to 5
     - -1.81, -1.50
     - -1.04, -0.87
     - -1.34, -1.15
     - -1.33, -0.78
   * - cmi_core efficiency_pct
     - at least 97
     - 99.21
     - 99.56
     - 99.42
     - 99.52
   * - cmi_core capacity_e
     - at least 1.0e7
     - 1.076e7
     - 1.084e7
     - 1.074e7
     - 1.091e7
   * - bias_ref rep_settle_us
     - at most 20
     - 2.9
     - 7.4
     - 6.4
     - 3.2
   * - bias_ref vcasp_settle_us
     - at most 25 (release of pre)
     - 7.3
     - 13.6
     - 15.4
     - 5.8
   * - level_shift delay_rise_ns and delay_fall_ns
     - at most 50
     - 1.5, 3.6
     - 3.9, 5.1
     - 2.5, 4.2
     - 1.1, 2.8
   * - level_shift leak_na
     - a few nA
     - 0.94
     - 0.03
     - 0.03
     - 1.11
   * - col_buffer vgs_max_v
     - at most 1.4
     - 0.60
     - 0.82
     - 0.82
     - 0.60
   * - col_buffer settle_ns
     - well under 1,000
     - 434
     - 405
     - 408
     - 430

The frame at the crossings is judged against the corner window of 4.27 to
6.4 MOhm. The typical-only window (4.8 to 5.87 MOhm) does not apply there,
and signoff's printout marks it missed at slow_high and fast_wcs, which is
why ``signoff sim`` of the frame exits with status 1.

The cmi_core block bench also runs a frame from sleep at 5 nA with ideal
stand-ins for the replica, set 30 mV towards lower current. Its
loop_vdet_mv is -5.4 and -4.4 mV at fast_low and fast_wcs, and -41 mV at
slow_high and slow_bcs, where the loop has not settled from the stand-in
point by the end of the 150 us reset at -20 C. The case is listed here and
is not a row. With the real replica the channel's start-up bench reads
-0.90 and -1.17 mV at the two slow crossings (row loop_startup).

At fast_low and fast_wcs, bias_ref's vcasp leaves MP3 (at 5 nA) and MP1 (at
220 nA) 17 to 36 mV short of the model's saturation voltage (design review
D7, open). MP1, MP2 and MP5 share the same source-drain voltage, so the
output ratio moves by less than 0.3 % at 220 nA (design review, section 4).

3. Mismatch at fast_low
-----------------------

The crossing fast_low (ff, 3.0 V, 85 C, bcs passives) gave the most
negative nominal detector bias of the first cut. The bias and injection
benches were run there once more with 15 fixed-seed mismatch samples, on
the extracted core with the other blocks as schematics, by ``signoff sim
benches/crossings/crossings.toml bias injection --corner fast_low --samples
15`` on 2026-12-22, outside CI. The worst samples are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Worst of 15
     - Range
     - Limit
   * - bias vdet_max_mv
     - -2.06 (sample 15)
     - -2.06 to -0.38
     - -5 to 5
   * - bias vdet_min_mv
     - -2.40 (sample 15)
     - -2.40 to -0.68
     - -5 to 5
   * - injection efficiency_pct
     - 98.92 (sample 15)
     - 98.92 to 99.76
     - at least 97
   * - injection latched
     - 0
     - 0 in every sample
     - 0
