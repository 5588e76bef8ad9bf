Layout of the CMI core
======================

1. Floorplan
------------

The core cell cmi_core contains the NMOS pair, the cascode PMOS mirror with
its output copy, the select and reset switches and the 1.5 pF integration
capacitor. It is drawn by scripts/layout_core.py with gdstk (``make
layout``, which writes build/gds/cmi_core.gds) and measures 155.7 um by
140.5 um, 21,875 um2. doc/layout_core.png is drawn from that GDS by
scripts/plot_layout.py (``make layout-plot``).

The blocks of the cell are placed as listed below, from the bottom.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Placement
   * - NMOS pair
     - One row at the bottom left, substrate ties below and above.
   * - Cascode array (MP3, MP4)
     - Eight rows of the PMOS unit above the pair, in its own n-well.
   * - Mirror array (MP1, MP2, MP5)
     - Eight rows of the PMOS unit on top, in its own n-well.
   * - Integration capacitor
     - cap_cmim, 31.56 um square, at the bottom right. The top plate
       (TopMetal1) is cap and the bottom plate (Metal5) is cap_b.
   * - Select and reset switches
     - Above the capacitor, with a vss tie that climbs beside it.
   * - Output cascode MP6
     - Two columns of 15 fingers above the switches, drains facing each
       other, joined by one Metal1 strap that runs straight down to the
       select switch.

MP6 is kept out of the cascode array, because its drain net pout follows
the capacitor through the select switch. Spread over the array, pout
carried 366 fF of wiring and took 16 % of the integrated current. A
cascode's mismatch hardly moves its current, so the compact group costs no
accuracy. The Metal3 trunks at the left edge join the rows and carry the
ports vdd, vss, det, gn, gp and vcasp. Every port is labelled on metal in
the top cell.

2. Unit fingers
---------------

Every matched device is made of one of two unit fingers, and every finger
has an Activ island of its own at an 11 um pitch, so that all fingers see
the same edges. The finger counts are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 25 15 40

   * - Device
     - Unit finger (W by L)
     - Fingers
     - Array
   * - MN1, MN2
     - 10 um by 10 um, sg13_hv_nmos
     - 4 and 4
     - pair row, 2 dummies
   * - MP1, MP2, MP5
     - 1.7 um by 10 um, sg13_hv_pmos
     - 30, 28, 30
     - mirror array, 16 dummies
   * - MP3, MP4
     - 1.7 um by 10 um, sg13_hv_pmos
     - 30 and 28
     - cascode array, 22 dummies
   * - MP6
     - 1.7 um by 10 um, sg13_hv_pmos
     - 30
     - own group
   * - select, reset
     - 0.3 um by 0.45 um, sg13_hv_nmos
     - 1 and 1
     - beside the capacitor

A is the count ratio 28/30 of MP2 to MP1, and N is 30/30 of MP5 to MP1.

3. Common-centroid patterns
---------------------------

Each pattern is point-symmetric about its centre, so the centroid of every
device lies there, and the fingers alternate in direction so that each
device has as many sources on the left as on the right. The mirror array is
listed below, top row first, with A for MP1, B for MP2 and C for MP5. A
dummy finger is added at each end of every row.

.. code-block:: text

   C A B C A B C A B C A
   A B C A B C A B C A B
   B C A B C A B C A B C
   C A B C A B C A B C A
   A C B A C B A C B A C
   C B A C B A C B A C B
   B A C B A C B A C B A
   A C B A C B A C B A C

The cascode array follows, with A for MP3, B for MP4 and D for a dummy,
again with a dummy added at each end of every row.

.. code-block:: text

   D D D A A B B A
   B A A B B A A B
   A B B A A B B A
   B A A B B A A B
   B A A B B A A B
   A B B A A B B A
   B A A B B A A B
   A B B A A D D D

The pair row is ``D A B B A A B B A D``, with A for MN1 and B for MN2.

4. Verification
---------------

DRC (the kit's KLayout deck) and LVS (Magic and netgen) run in signoff's
configuration of the core, signoff/core.toml, which also simulates the
extracted netlist (capacitance only). Antenna and density rules are not
run. Two planted faults are caught by LVS: one unit finger of MP1 typed as
MP2 in the mirror table, and the schematic's MP2 given MP1's 30 fingers.

The extracted wiring capacitance of the main nets is listed below. Each
figure is the sum of the coupling capacitors of that net in
build/extracted/cmi_core.spice, from ``signoff extract signoff/core.toml
cmi_core``.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Net
     - Wiring (fF)
     - Note
   * - pout
     - 6.2
     - MP6 drains to the select switch
   * - cap
     - 9.4
     - integrating node, outside Cint
   * - det
     - 37.7
     - detector node
   * - gn
     - 365.1
     - MN2 gate line across the pair row and the cascode array
   * - gp
     - 772.6
     - mirror gate line across the mirror array
   * - all nets
     - 2,351
     - signoff's figure cmi_core.wiring_fF

5. Extracted against schematic
------------------------------

The figures below compare the drawn core with its schematic. The extracted
column comes from the sign-off run of ``make test`` on 2026-12-22, in which
every channel bench simulates the extracted core with the other blocks as
schematics. The schematic column comes from ``signoff sim ... --schematic``
runs of the same benches on the same day.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Extracted
     - Limit
   * - transimpedance at 100 nA, typical (MOhm)
     - 5.151
     - 5.096
     - 4.8 to 5.87
   * - charge capacity at 220 nA, typical (e-)
     - 1.063e7
     - 1.054e7
     - at least 1.0e7
   * - integral nonlinearity, typical (% FS)
     - 0.028
     - 0.033
     - at most 0.5
   * - wake time at 100 nA, typical (us)
     - 33.4
     - 35.1
     - at most 50
   * - lowest det from wake to the end of reset, typical (mV)
     - -113.8
     - -112.7
     - -50 to 50
   * - A of the core alone, worst of 15 samples at typical
     - 0.956
     - 0.950
     - at most 0.99

The extracted core loses about 1 % of transimpedance and charge to its
wiring, and its gp and gn lines (773 fF and 365 fF) add 1.7 us to the wake.
