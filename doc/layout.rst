Layout of the CMI core
======================

1. Floorplan
------------

The core cell cmi_core contains the NMOS pair, the cascode PMOS mirror with
its output copy, the select and reset switches and the 1.5 pF integration
capacitor. It is drawn by scripts/layout_core.py with gdstk (``make
layout``, which writes build/gds/cmi_core.gds) and measures 125.2 um by
160.8 um, 20,130 um2. doc/layout_core.png is drawn from that GDS by
scripts/plot_layout.py (``make layout-plot``).

The blocks of the cell are placed as listed below, from the bottom.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Placement
   * - NMOS pair
     - One row across the bottom, substrate ties below and above.
   * - Cascode array (MP3, MP4)
     - Eight rows of the PMOS unit above the pair at the left, in its own
       n-well. MP4 takes the upper four rows and MP3 the lower four.
   * - Integration capacitor
     - cap_cmim, 31.56 um square, right of the cascode array and above the
       pair's row, so that its plates cover none of the pair's tracks. The
       top plate (TopMetal1) is cap and the bottom plate (Metal5) is cap_b.
   * - Select and reset switches
     - Above the capacitor, with a vss tie that climbs beside it.
   * - Output cascode MP6
     - Two columns of 15 fingers above the switches, drains facing each
       other, joined by one Metal1 strap that runs straight down to the
       select switch.
   * - Mirror array (MP1, MP2, MP5)
     - Eight rows of the PMOS unit on top, in its own n-well.

The loop settles at 5 nA as C/gm, so the layout keeps gp, gn and the
cascode sources p1, p2 and p5 short. The mirror's gates in each row are
joined by a poly bar below the fingers, and only the first gate of a row
drops to the gp track, so gp has no Metal2 along the mirror rows. MP3 and
MP4 take rows of their own, because a cascode's mismatch hardly moves its
current, so gp and gn run only through the rows that need them. Metal2
tracks sit at a 1 um pitch and the Metal3 trunks at the left edge at
1.5 um, which halves the coupling between the cascode sources. MP6 is kept
out of the cascode array, because its drain net pout follows the capacitor
through the select switch. The trunks join the rows and carry the ports
vdd, vss, det, gn, gp and vcasp. Every port is labelled on metal in the top
cell.

2. Unit fingers
---------------

Every matched device is made of one unit finger, and every finger has an
Activ island of its own, so that all fingers see the same edges. The PMOS
fingers sit at a 2.5 um pitch and the NMOS fingers at 11 um. The finger
counts are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 25 15 40

   * - Device
     - Unit finger (W by L)
     - Fingers
     - Array
   * - MN1
     - 2.75 um by 10 um, sg13_hv_nmos
     - 4
     - pair row
   * - MN2
     - 2.5 um by 10 um, sg13_hv_nmos
     - 4
     - pair row, 2 dummies
   * - MP1, MP2, MP5
     - 1.7 um by 1.5 um, sg13_hv_pmos
     - 30, 26, 30
     - mirror array, 18 dummies
   * - MP3, MP4
     - 1.7 um by 1.5 um, sg13_hv_pmos
     - 30 and 26
     - cascode array, 24 dummies
   * - MP6
     - 1.7 um by 1.5 um, sg13_hv_pmos
     - 30
     - own group
   * - select, reset
     - 0.3 um by 0.45 um, sg13_hv_nmos
     - 1 and 1
     - above the capacitor

A is the count ratio 26/30 of MP2 to MP1, and N is 30/30 of MP5 to MP1.
MN1's fingers are 10 % wider than MN2's, which centres the detector bias
(design notes, section 8).

3. Common-centroid patterns
---------------------------

The mirror array's pattern is point-symmetric about its centre, so the
centroid of every device lies there, and the fingers alternate in direction
so that each device has as many sources on the left as on the right. It is
listed below, top row first, with A for MP1, B for MP2, C for MP5 and D for
a dummy. A dummy finger is added at each end of every row.

.. code-block:: text

   C A B C A B C A B C A
   A B C A B C A B C A B
   D C A B C A B C A B C
   C A B C A B C A B C A
   A C B A C B A C B A C
   C B A C B A C B A C D
   B A C B A C B A C B A
   A C B A C B A C B A C

The cascode array follows, with A for MP3, B for MP4 and D for a dummy,
again with a dummy added at each end of every row.

.. code-block:: text

   D D D B B B B B
   B B B B B B B B
   B B B B B B B B
   B B B B B D D D
   D A A A A A A A
   A A A A A A A A
   A A A A A A A A
   A A A A A A A D

The pair row is ``D A B B A A B B A D``, with A for MN1 and B for MN2.

4. Verification
---------------

DRC (the kit's KLayout deck) and LVS (Magic and netgen) run in signoff's
configuration of the core, signoff/core.toml, which also simulates the
extracted netlist (capacitance only). Antenna and density rules are not
run. Two planted faults are caught by LVS: one unit finger of MP1 typed as
MP2 in the mirror table, and the schematic's MP2 given MP1's 30 fingers.

The extracted wiring capacitance of the main nets is listed below. Each
figure is the sum of the capacitors of that net in
build/extracted/cmi_core.spice, from ``signoff extract signoff/core.toml
cmi_core`` on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Net
     - Wiring (fF)
     - Before the re-size (fF)
     - Note
   * - pout
     - 7
     - 6.2
     - MP6 drains to the select switch
   * - cap
     - 9
     - 9.4
     - integrating node, outside Cint
   * - det
     - 19
     - 37.7
     - detector node
   * - gn
     - 88
     - 365.1
     - MN2 gates and drains, MP4 drains
   * - gp
     - 142
     - 772.6
     - mirror gates, MN1 and MP3 drains
   * - p1, p2, p5
     - 105, 107, 99
     - not listed
     - cascode sources
   * - all capacitors
     - 572
     - not listed
     - sum of the extracted netlist's capacitors

5. Extracted against schematic
------------------------------

The half-to-full step at 5 nA was run on the schematic core and on the
extracted core on 2026-12-22 with the sizing deck, ``signoff sim
benches/sizing/sizing.toml settle_5na --corner fast,typical`` with and
without ``--schematic``. The schematic core, which carries no wiring,
settles within 1 % in 31.1 us at fast and 22.8 us at typical, and the
extracted core in 44.1 us and 27.3 us. The 13 us at fast are the wiring on
gp, gn and the cascode sources. The rows of the channel on the extracted
core are given in the datasheet, section 6.
