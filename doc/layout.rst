Layout of the CMI core
======================

1. Floorplan
------------

The core cell cmi_core contains the NMOS pair with its cascode MN3, the
cascode PMOS mirror with its output copy, the detector-bias trim (MT, the 36
splitters, their ten switches and the dump diode MX), the power-down clamps
(MC2, MC5 and MCQ on the cascode sources p2, p5 and q), the
select and reset switches and the 1.5 pF integration capacitor. It is drawn by
scripts/layout_core.py with gdstk (``make layout``, which writes
build/gds/cmi_core.gds) and measures 125.2 um by 165.3 um, 20,687 um2.
doc/layout_core.png is drawn from that GDS by scripts/plot_layout.py
(``make layout-plot``).

The blocks of the cell are placed as listed below, from the bottom of the
left column, followed by the trim block on the right.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Placement
   * - NMOS pair
     - One row across the bottom, substrate ties below and above.
   * - MN3
     - Two fingers left of the pair's row, on the pair's channel and under
       the gp trunk.
   * - MP4 cascodes
     - Three rows of the PMOS unit above the pair at the left.
   * - MP3 cascodes
     - Four rows of the PMOS unit above MP4.
   * - Integration capacitor
     - cap_cmim, 31.56 um square, right of the cascodes and above the pair's
       row, so that its plates cover none of the pair's tracks. The top
       plate (TopMetal1) is cap and the bottom plate (Metal5) is cap_b.
   * - Select and reset switches
     - Above the capacitor, with a vss tie that climbs beside it.
   * - Output cascode MP6
     - Two columns of 15 fingers above the switches, drains facing each
       other, joined by one Metal1 strap that runs straight down to the
       select switch.
   * - Mirror array (MP1, MP2, MT, MP5)
     - Seven rows of the PMOS unit on top.
   * - Power-down clamps MC2, MC5, MCQ
     - One row of three fingers right of the q trunk, level with the mirror
       array's lowest row.
   * - Splitter array
     - Four rows of the splitter unit right of MP6, above the capacitor's
       top edge.
   * - Trim switches and MX
     - One row in the substrate under the right end of the splitter array,
       with the five steering switches (Xsn) at the right, the five dump
       switches (Xsd) left of them and MX at the left end.

The loop settles at 5 nA as C/gm, so the layout keeps gp, gn and the
cascode sources p1, p2 and p5 short. The mirror's gates in each row are
joined by a poly bar below the fingers, and only the first gate of a row
drops to the gp track, so gp has no Metal2 along the mirror rows. The
cascodes' gates are joined in the same way, which leaves vcasp only a short
stub in their rows. In the arrays and in the pair's channel, gn and gp take
the top track, and the track below them ends short of theirs. Metal2 tracks
sit at a 1 um pitch.

The Metal3 trunks at the left edge join the rows and carry the ports vdd,
vss, det, gn, gp and vcasp. They stand at a 1.5 um pitch, with gn and gp
between trunks that end low in the cell and the gp trunk nearest the
arrays. MN3 sits under the gp trunk, so its drain reaches gp through a stub
and its gates reach the vcasp trunk through a 7 um track. MP6 is kept out of the
cascode groups, because its drain net pout follows the capacitor through
the select switch.

The trim block has trunks of its own. q and vcasp come down its left side,
from the MT fingers in the mirror rows and from the bar above MP6. gn, d0
to d4, dump and vss stand on its right side, where the gn and vss trunks
drop over the end of the pair's row to the pair's channel. All of the
trim's connections to gn share that one 71 um drop, and the steering
switches stand nearest it, which keeps gn's track on the trim channel to
10 um. The d0 to d4 and dump trunks are 44 um long or less. Each d_i net
reaches its two switches through one track of 14 to 27 um on the trim
channel, and the dump trunk joins the three Xmsd splitters to the dump
switches and MX. The trim_b0 to trim_b4 and trim_n0 to trim_n4 tracks on
that channel run out to the cell's right edge.

The three clamps sit in a bay of the mirror's vdd well, above the
splitters' q well and 7.5 um clear of it, and above MP6's well below the
seam. Their row has the channel of the mirror's
lowest row, with pd_hb in place of gp, so the p1, p2, p5, vdd and q tracks
of that row run on under the q trunk to the clamps. p1, p2 and p5 gain 14
to 20 um of Metal2 each, and the clamps need no vdd trunk on the right.
The mirror's lowest tie is drawn out under the clamps. The gate track
(pd_hb) runs out to the cell's right edge above the trim trunks.

2. Unit fingers
---------------

Every matched device is made of one unit finger, and every finger has an
Activ island of its own, so that all fingers see the same edges. The PMOS
fingers of the mirror and the cascodes sit at a 2.5 um pitch, the splitters
at 5 um and the NMOS pair at 11 um. The finger counts are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 25 15 40

   * - Device
     - Unit finger (W by L)
     - Fingers
     - Array
   * - MN1
     - 2.805 um by 10 um, sg13_hv_nmos
     - 4
     - pair row
   * - MN2
     - 2.5 um by 10 um, sg13_hv_nmos
     - 4
     - pair row, 2 dummies
   * - MN3
     - 5 um by 1 um, sg13_hv_nmos
     - 2
     - left of the pair row
   * - MP1, MP2, MT, MP5
     - 1.7 um by 1.5 um, sg13_hv_pmos
     - 30, 23, 6, 30
     - mirror array, 16 dummies
   * - MP4
     - 1.7 um by 1.5 um, sg13_hv_pmos
     - 23
     - own group, 7 dummies
   * - MP3
     - 1.7 um by 1.5 um, sg13_hv_pmos
     - 30
     - own group, 10 dummies
   * - MP6
     - 1.7 um by 1.5 um, sg13_hv_pmos
     - 30
     - own group
   * - Xms0 to Xms4, Xmsg, Xmsd
     - 1.7 um by 4 um, sg13_hv_pmos
     - 1, 2, 4, 8, 16, 2, 3
     - splitter array, 8 dummies
   * - select, reset
     - 0.3 um by 0.45 um, sg13_hv_nmos
     - 1 and 1
     - above the capacitor
   * - Xsn0 to Xsn4, Xsd0 to Xsd4
     - 0.3 um by 0.45 um, sg13_hv_nmos
     - 1 each
     - trim row
   * - MX
     - 1.2 um by 10 um, sg13_hv_nmos
     - 1
     - trim row, left end
   * - MC2, MC5
     - 0.5 um by 1 um, sg13_hv_pmos
     - 1 each
     - clamp row, right of the mirror array

At the reset code 16, 18 of the 36 splitter parts go to gn, so MT adds 3
units to MP2's 23 and A is 26/30. N is 30/30 of MP5 to MP1. MN1's fingers
are 12 % wider than MN2's, which centres the detector bias (design notes,
section 9).

3. Wells
--------

MP3, MP4 and MP6 sit in wells tied to their own sources, the splitters sit
in a well tied to q, and the mirror sits in a well on vdd. Every well is
tied by ntap strips inside it, and wells on different nets stand at least
1.8 um apart (NW.b1). The wells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Devices
     - Net
     - Ties
   * - MP1, MP2, MT, MP5, MC2, MC5, MCQ
     - vdd
     - below, between and above the mirror rows, the lowest drawn out under
       the clamps
   * - MP3
     - p1
     - below, between and above its rows
   * - MP4
     - p2
     - below, between and above its rows
   * - MP6
     - p5
     - one strip up each side, joined in Metal1 to the p5 bar above the
       block
   * - Xms0 to Xms4, Xmsg, Xmsd
     - q
     - below, between and above the splitter rows

The dummy fingers of MP3 have every terminal on p1, the net of their well.

The NMOS devices sit in the substrate. The trim row has a substrate tie of
its own below the trim channel, since the pair's ties are over 20 um away
(LU.b). The top edge of MX is 19 um from that tie, so the trim channel
cannot take another track.

4. Common-centroid patterns
---------------------------

The mirror array's pattern is point-symmetric about its centre cell, which
holds one finger of MP2, so the centroid of every device lies there. It is
listed below, top row first, with A for MP1, B for MP2, T for MT, C for MP5
and D for a dummy. A dummy finger is added at each end of every row, and
the two dummies inside the table stand at row ends, clear of the poly bar.

.. code-block:: text

   D C A B A C B A B C T C A
   C T C A B A C B C A B A B
   B C A C A C A C A B C B A
   C A B A C T B T C A B A C
   A B C B A C A C A C A C B
   B A B A C B C A B A C T C
   A C T C B A B C A B A C D

The fingers alternate in direction, and each finger in the upper half of an
array faces the other way from its point image. Every pair of fingers is then point-symmetric, so MP1, MT and
MP5 have as many sources on the left as on the right, and MP2 is off by its
centre finger.

The splitter array follows, with 0 to 4 for the units of d0 to d4, G for gn
and S for dump. Every group is point-symmetric about the centre of the table
except d0 and one unit of S, which share its centre column. The centroid of
d0 lies half a row (4.8 um) above the centre and that of S a sixth of a row
below. Each row holds five drain nets, so every row has seven tracks and
the rows keep one pitch. A dummy finger with all terminals on q is added at
each end of every row.

.. code-block:: text

   4 2 4 3 S 3 4 1 4
   3 4 G 4 0 4 2 4 3
   3 4 2 4 S 4 G 4 3
   4 1 4 3 S 3 4 2 4

The cascodes need no common centroid, because their mismatch hardly moves
the current. MP4 takes three rows of eight and MP3 four rows of eight, with
D for a dummy and again a dummy added at each end of every row.

.. code-block:: text

   MP4               MP3

   D B B B B B B B   D A A A A A A A
   B B B B B B B B   A A A A A A A A
   B B B B B B B B   A A A A A A A A
                     A A A A A A A D

The pair row is ``D A B B A A B B A D``, with A for MN1 and B for MN2.

5. Ports
--------

Every port is labelled on metal in the top cell, at the places listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Place
   * - vdd, vss, det, gn, gp, vcasp
     - Metal3
     - trunks at the left edge
   * - cap
     - TopMetal1
     - stack above the capacitor
   * - cap_b
     - Metal5
     - tab above the capacitor
   * - sel_h, rst_h
     - Metal2
     - switch channel above the capacitor
   * - trim_b0 to trim_b4, trim_n0 to trim_n4
     - Metal2
     - trim channel, at the right edge
   * - pd_hb
     - Metal2
     - the clamps' gate track, at the right edge
   * - q
     - Metal3
     - the q trunk, at its lower end

6. Verification
---------------

DRC (the kit's KLayout deck) and LVS (Magic and netgen) run in signoff's
configuration of the core, signoff/core.toml, which also simulates the
extracted netlist (capacitance only). Antenna and density rules are not
run. Two planted faults are caught by LVS: one unit finger of MP1 typed as
MP2 in the mirror table (29 and 24 fingers), and the schematic's MP2 given
MP1's 30 fingers.

The extracted wiring capacitance of the main nets is listed below. Each
figure is the sum of the capacitors of that net in
build/extracted/cmi_core.spice, from ``signoff extract signoff/core.toml
cmi_core`` on 2026-12-23. The previous core had no MN3 and no trim block.
Magic extracts no junction between a well and the substrate. The channel
therefore adds the capacitance of the splitters' q well (56.7 by 43.4 um,
131 fF from the kit's ddnwpsub terms) on the core's port q, without its
leakage of about 20 pA at 85 C. The wells of MP3 and MP4 on p1 and p2 have
no junction in any view.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Net
     - Wiring (fF)
     - Previous core (fF)
     - Note
   * - pout
     - 7
     - 7
     - MP6 drains to the select switch
   * - cap
     - 9
     - 9
     - integrating node, outside Cint
   * - det
     - 16
     - 19
     - detector node
   * - gd
     - 21
     - none
     - MN1 drains and MN3 source
   * - gn
     - 79
     - 88
     - MN2 gates and drains, MP4 drains, trim switches
   * - gp
     - 110
     - 142
     - mirror gates, MP3 and MN3 drains
   * - p1, p2, p5
     - 117, 116, 116
     - 105, 107, 99
     - cascode sources and their clamps
   * - vcasp
     - 177
     - not listed
     - cascode and splitter gates
   * - q
     - 128
     - none
     - MT drains, splitter sources and MCQ
   * - d0 to d4
     - 17, 23, 35, 43, 42
     - none
     - splitter groups to their switches
   * - dump
     - 43
     - none
     - Xmsd drains, dump switches and MX
   * - all capacitors
     - 762
     - 572
     - sum of the extracted netlist's capacitors

7. Extracted against schematic
------------------------------

The half-to-full step at 5 nA was run on the schematic core and on the
previous drawn core on 2026-12-22 with the sizing deck, ``signoff sim
benches/sizing/sizing.toml settle_5na --corner fast,typical`` with and
without ``--schematic``. The schematic core, which carries no wiring,
settled within 1 % in 31.1 us at fast and 22.8 us at typical, and the
extracted core in 44.1 us and 27.3 us. The 13 us at fast were the wiring on
gp, gn and the cascode sources. The step has not been run on the core
described here. The rows of the channel on the extracted core are given in
the datasheet, section 6.
