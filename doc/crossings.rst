Corner crossings
================

1. Crossing corners
-------------------

The locked corners move process, supply and temperature together. Each
block's own bench, the whole frame and the start-up bench were also run once
at the crossings below, on the first cut's schematic, by ``make crossings``
on 2026-12-21 (no mismatch). Section 2 keeps those figures. They were not
run again after the unit-finger mirror, the new det clamp and the drawn
core, apart from the runs of section 3 and the bias_ref block bench of the
design notes (section 5). The corners are defined in
benches/crossings/crossings.toml.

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

Every block kept working at every crossing. The table gives the figures that
carry a row or a block target.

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
     - 5.64
     - 4.68
     - 5.64
     - 4.71
   * - startup loop_vdet_mv
     - -5 to 5
     - -1.26
     - -0.90
     - -1.17
     - 0.01
   * - startup startup_us
     - at most 20
     - 1.81
     - 1.95
     - 1.83
     - 1.94
   * - cmi_core gain_max
     - at most 0.99
     - 0.935
     - 0.941
     - 0.934
     - 0.949
   * - cmi_core vdet_min_mv and vdet_max_mv
     - -5 to 5
     - -1.88, -1.49
     - -1.07, -0.89
     - -1.37, -1.17
     - -1.40, -0.51
   * - cmi_core efficiency_pct
     - at least 97
     - 99.20
     - 99.55
     - 99.41
     - 99.57
   * - cmi_core capacity_e
     - at least 1.0e7
     - 1.086e7
     - 1.093e7
     - 1.085e7
     - 1.099e7
   * - bias_ref rep_settle_us
     - at most 20
     - 2.9
     - 7.4
     - 6.4
     - 3.2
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
and signoff's printout marks it missed at slow_high and fast_wcs.

At fast_low and fast_wcs, bias_ref's vcasp leaves MP3 (at 5 nA) and MP1 (at
220 nA) 12 to 31 mV short of the model's saturation voltage. The unit cell's
block bench shows that A and the output ratio move by less than 0.1 % there,
because MP1, MP2 and MP5 share the same source-drain voltage.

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
