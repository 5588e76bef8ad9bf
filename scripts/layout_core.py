#!/usr/bin/env python3
# ==============================================================================
# layout_core.py : gdstk layout of the CMI core cell
# ==============================================================================

import argparse
import sys
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers of the kit's layer table (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV        = (1, 0)
GATPOLY      = (5, 0)
CONT         = (6, 0)
METAL1       = (8, 0)
METAL2       = (10, 0)
PSD          = (14, 0)
VIA1         = (19, 0)
VIA2         = (29, 0)
METAL3       = (30, 0)
NWELL        = (31, 0)
MIM          = (36, 0)
THICK_OXIDE  = (44, 0)
VIA3         = (49, 0)
METAL4       = (50, 0)
VIA4         = (66, 0)
METAL5       = (67, 0)
TOP_VIA1     = (125, 0)
TOP_METAL1   = (126, 0)
VMIM         = (129, 0)
TEXT         = 25

# ------------------------------------------------------------------------------
# Unit fingers and pitches (um)
# ------------------------------------------------------------------------------

# Every finger has an Activ island of its own, 0.32 um from its neighbour in
# the row, so that no two fingers share a source or drain and all see the same
# edges.

NMOS_L          = 10.0
MN3_W           = 5.0
MN3_L           = 1.0
PMOS_W          = 1.7
PMOS_L          = 1.5
SPLITTER_L      = 4.0
SWITCH_W        = 0.3
SWITCH_L        = 0.45
DIODE_W         = 1.2
DIODE_L         = 10.0
CLAMP_W         = 0.5
CLAMP_L         = 1.0
NMOS_PITCH      = 11.0
MN3_PITCH       = 2.0
CLAMP_PITCH     = 2.0
PMOS_PITCH      = 2.5
SPLITTER_PITCH  = 5.0
OUTPUT_PITCH    = 2.8      # rows of the MP6 columns
OUTPUT_ROWS     = 15
SWITCH_PITCH    = 1.8
TRACK_PITCH     = 1.0
TRUNK_PITCH     = 1.5
ROW_X           = 15.0
CAP_SIDE        = 31.56
VMIM_PITCH      = 1.26
STACK_STEP      = 2.0      # cap and cap_b stacks, right of the switches

# ------------------------------------------------------------------------------
# Rule values (um), SG13G2 Open Source Layout Rules, sections 5 and 6.11
# ------------------------------------------------------------------------------

# Gate contacts sit 0.30 um below the Activ, where Cnt.e (section 5.14) asks
# for 0.14 um, so that the gate pad clears the Metal1 of the source and drain.
CONT_SIZE     = 0.16     # Cnt.a
CONT_STEP     = 0.34     # Cnt.a and Cnt.b
DIFF_END      = 0.34     # Cnt.c, Cnt.a and Cnt.f
HEAD          = 0.60
HEAD_CONT     = 0.30
END_CAP       = 0.18     # Gat.c
POLY_BUS_TOP  = 0.35     # 0.25 um bar, Gat.d asks 0.07 to Activ
VIA_SIZE      = 0.19     # V1.a, Vn.a
VIA_PAD       = 0.29
BUS_WIDTH     = 0.40
TRUNK_WIDTH   = 0.50
TIE_WIDTH     = 0.60
TIE_GAP       = 0.70
WELL_MARGIN   = 1.00     # NW.c1 and NW.e1 ask 0.62
WELL_SPACE    = 1.40     # NW.d1 asks 0.62
WELL_GAP      = 1.80     # NW.b1, wells on different nets

# ------------------------------------------------------------------------------
# Devices and finger patterns
# ------------------------------------------------------------------------------

# Unit fingers of the PMOS arrays, top row first, before a dummy is added at
# each end of every row. The mirror table is point-symmetric about its centre
# cell, so the centroid of every device lies there. Its two inner dummies sit
# at row ends, clear of the gp poly bar.
#
#   letter   mirror array   fingers
#   A        MP1            30
#   B        MP2            23
#   T        MT             6
#   C        MP5            30
#   D        dummy          2
MIRROR_ROWS = (
    "D C A B A C B A B C T C A",
    "C T C A B A C B C A B A B",
    "B C A C A C A C A B C B A",
    "C A B A C T B T C A B A C",
    "A B C B A C A C A C A C B",
    "B A B A C B C A B A C T C",
    "A C T C B A B C A B A C D",
)

# MP4 (B) and MP3 (A) have wells of their own, each tied to its source.
# Both are plain blocks, with MP4 next to the pair to keep gn short.
# Their gates share a poly bar, as the mirror's do, so vcasp's track in their
# rows is a stub.
MP4_ROWS = (
    "D B B B B B B B",
    "B B B B B B B B",
    "B B B B B B B B",
)
MP3_ROWS = (
    "D A A A A A A A",
    "A A A A A A A A",
    "A A A A A A A A",
    "A A A A A A A D",
)

# Splitter units by drain: 0 to 4 for d0 to d4, G for gn and S for dump.
# Every group but d0 and S is point-symmetric about the centre of the table,
# and those two share its centre column. Each row uses five drains.
SPLITTER_ROWS = (
    "4 2 4 3 S 3 4 1 4",
    "3 4 G 4 0 4 2 4 3",
    "3 4 2 4 S 4 G 4 3",
    "4 1 4 3 S 3 4 2 4",
)

# The mismatch of a cascode hardly moves its current, so MP6 stays out of the
# arrays and sits by the select switch to keep pout short. Its 30 fingers
# stand in two columns of 15.
OUTPUT = (("p5", "vcasp", "pout"), ("pout", "vcasp", "p5"))

# Dummy fingers (D) are off, with every terminal on the net of their well
MIRROR = {"A": ("vdd", "gp", "p1"), "B": ("vdd", "gp", "p2"), "T": ("vdd", "gp", "q"),
          "C": ("vdd", "gp", "p5"), "D": ("vdd",) * 3}
MP4 = {"B": ("p2", "vcasp", "gn"), "D": ("p2",) * 3}
MP3 = {"A": ("p1", "vcasp", "gp"), "D": ("p1",) * 3}
BITS = range(5)
SPLITTER = {str(bit): ("q", "vcasp", f"d{bit}") for bit in BITS}
SPLITTER.update({"G": ("q", "vcasp", "gn"), "S": ("q", "vcasp", "dump"), "D": ("q",) * 3})

# MN1 (A) and MN2 (B), mirrored about the centre of the row. MN1's fingers
# are 12 % wider, which centres the detector bias. MN3 stands left of the
# row, under the gp trunk.
NMOS_ROW = "D A B B A A B B A D"
PAIR = {"A": ("det", "gn", "gd"), "B": ("vss", "gn", "gn"), "D": ("vss",) * 3}
PAIR_W = {"A": 2.805, "B": 2.5, "D": 2.5}
MN3 = (("gd", "vcasp", "gp"), ("gp", "vcasp", "gd"))

# Select and reset switches
SWITCHES = (("pout", "sel_h", "cap"), ("cap", "rst_h", "cap_b"))

# Trim switches and the dump diode MX, all in the substrate
DUMPS = tuple((f"d{bit}", f"trim_n{bit}", "dump") for bit in BITS)
STEERS = tuple((f"d{bit}", f"trim_b{bit}", "gn") for bit in BITS)
DIODE = (("vss", "dump", "dump"),)

# Power-down clamps MC2, MC5 and MCQ, which hold the cascode sources p2, p5
# and q at vdd. Their channel repeats the mirror's lowest one, with pd_hb
# in place of gp, so their drains and sources lie on the mirror's own tracks.
CLAMP = (("p2", "pd_hb", "vdd"), ("p5", "pd_hb", "vdd"), ("q", "pd_hb", "vdd"))

# Metal2 tracks of each channel, bottom first. A splitter row keeps only the
# tracks it uses, seven in every row, so the row pitch stays even. gn and gp
# take the top track, and in the arrays and the pair's channel the track
# below stops short of theirs (the vcasp stub, q, or MN3's gp and vcasp).
MIRROR_TRACKS   = ("p1", "p2", "p5", "vdd", "q", "gp")
MP4_TRACKS      = ("p2", "vcasp", "gn")
MP3_TRACKS      = ("p1", "vcasp", "gp")
NMOS_TRACKS     = ("vss", "gd", "det", "gp", "vcasp", "gn")
SWITCH_TRACKS   = ("cap", "cap_b", "rst_h", "sel_h")
CLAMP_TRACKS    = MIRROR_TRACKS[:-1] + ("pd_hb",)
SPLITTER_TRACKS = ("q", "dump", "d0", "d1", "d2", "d3", "d4", "vcasp", "gn")
TRIM_PORTS      = tuple(f"trim_{side}{bit}" for side in "bn" for bit in BITS)
TRIM_TRACKS     = TRIM_PORTS + ("vss", "dump", "d0", "d1", "d2", "d3", "d4", "gn")

# Metal3 trunks at the left edge, left first, and those that carry a port.
# gn and gp stand between trunks that end low, and gp's is nearest the
# arrays, which keeps its tracks short.
TRUNKS = ("vdd", "p5", "p2", "p1", "vcasp", "det", "gn", "vss", "gp")
TRUNK_PORTS = ("vdd", "vss", "det", "gn", "gp", "vcasp")

# Trunks of the trim block: q and vcasp left of the splitters, from the mirror
# and the seam, and the rest on their right, where gn and vss drop to the pair
TRIM_LEFT = ("vcasp", "q")
TRIM_RIGHT = ("gn", "d4", "d3", "d2", "d1", "d0", "dump", "vss")


def snap(value):
    return round(value / 0.005) * 0.005


def centred(centre, count, step):
    return [centre + (i - (count - 1) / 2) * step for i in range(count)]


def row_right(x, rows, pitch=PMOS_PITCH, length=PMOS_L):
    return x + (len(rows[0].split()) + 1) * pitch + length + 2 * DIFF_END


# Fingers alternate in direction, and each one in the upper half faces the
# other way from its point image. In a table with a centre cell the plain
# alternation would turn both fingers of a pair the same way.
def facing(index, count):
    return index % 2 if 2 * index < count else 1 - facing(count - 1 - index, count)


class Core:
    def __init__(self):
        self.cell = gdstk.Cell("cmi_core")
        self.left = {net: 0.75 + i * TRUNK_PITCH for i, net in enumerate(TRUNKS)}
        self.junctions = {}

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, layers, x, y):
        """Stacked vias at one point, each with the pad of the metal above it, if any."""
        for cut, metal in layers:
            self.square(cut, x, y, VIA_SIZE)
            if metal:
                self.square(metal, x, y, BUS_WIDTH)

    def label(self, net, layer, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))

    def join(self, net, x, y):
        self.junctions.setdefault((net, x), []).append(y)

    # --------------------------------------------------------------------------
    # Transistor finger on its own Activ island, gate contacts below it
    # --------------------------------------------------------------------------

    def finger(self, x, y, width, length, nets, gate_contact=True):
        left, gate, right = nets
        island = length + 2 * DIFF_END
        self.box(ACTIV, x, y, x + island, y + width)
        self.box(GATPOLY, x + DIFF_END, y - HEAD, x + DIFF_END + length, y + width + END_CAP)

        # Gate contacts stay 0.2 um in from the poly ends so that their pad
        # clears the source and drain strips.
        gate_x = x + DIFF_END + length / 2
        gate_y = y - HEAD_CONT - CONT_SIZE / 2
        columns = centred(gate_x, max(1, int((length - 0.56) / CONT_STEP) + 1), CONT_STEP)
        if gate_contact:
            for cx in columns:
                self.square(CONT, cx, gate_y, CONT_SIZE)
            self.box(METAL1, columns[0] - 0.13, gate_y - 0.13, columns[-1] + 0.13, gate_y + 0.13)

        # Contacts are centred on the grid, since MN1's 2.805 um strip has its
        # middle between grid points and the rounding would merge two into a bar.
        strips = (x + 0.15, x + island - 0.15)
        for sx in strips:
            for cy in centred(snap(y + width / 2), int((width - 0.30) / CONT_STEP) + 1, CONT_STEP):
                self.square(CONT, sx, cy, CONT_SIZE)
        return [(strips[0], y + width, left), (gate_x, gate_y, gate), (strips[1], y + width, right)]

    # --------------------------------------------------------------------------
    # Row of fingers above a channel of Metal2 tracks
    # --------------------------------------------------------------------------

    @staticmethod
    def levels(base, tracks):
        return {net: base + 0.5 + i * TRACK_PITCH for i, net in enumerate(tracks)}

    # A net with no track in the channel is left on its strip, to be joined
    # from above (pout at the select switch).
    # width is one value for the row or one per finger
    # Each track runs to the trunk of its net in every set of trunks given.
    # Gates on the bus net are joined by a poly bar below the fingers, and
    # only the first of them drops to its track. This keeps gp's Metal2 out
    # of the mirror rows.
    def row(self, x, base, width, length, fingers, tracks, pitch, reach=None, bus=None, trunks=None):
        level = self.levels(base, tracks)
        bottom = base + 0.5 + (len(tracks) - 1) * TRACK_PITCH + 1.0
        widths = width if isinstance(width, (list, tuple)) else [width] * len(fingers)
        span = {}
        on_bus = [i for i, nets in enumerate(fingers) if nets[1] == bus]
        for i, nets in enumerate(fingers):
            contact = i not in on_bus[1:]
            for number, (sx, top, net) in enumerate(self.finger(x + i * pitch, bottom, widths[i], length, nets, contact)):
                if net not in level or (number == 1 and i in on_bus[1:]):
                    continue
                self.box(METAL1, sx - 0.08, level[net], sx + 0.08, top)
                self.via([(VIA1, None)], sx, level[net])
                self.square(METAL1, sx, level[net], VIA_PAD)
                span.setdefault(net, []).append(sx)

        for net, xs in span.items():
            xs = xs + list((reach or {}).get(net, ()))
            for side in trunks or (self.left,):
                if net in side:
                    xs.append(side[net])
                    self.join(net, side[net], level[net])
            self.box(METAL2, min(xs) - 0.25, level[net] - BUS_WIDTH / 2, max(xs) + 0.25, level[net] + BUS_WIDTH / 2)
        if len(on_bus) > 1:
            self.box(GATPOLY, x + on_bus[0] * pitch + DIFF_END, bottom - HEAD,
                     x + on_bus[-1] * pitch + DIFF_END + length, bottom - POLY_BUS_TOP)
        return bottom, bottom + max(widths) + 0.4

    # --------------------------------------------------------------------------
    # Well and substrate ties
    # --------------------------------------------------------------------------

    def tie(self, x1, x2, base, net, side=None):
        y1, y2 = base + 0.3, base + 0.9
        self.box(ACTIV, x1, y1, x2, y2)
        if net == "vss":
            self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        for cx in centred((x1 + x2) / 2, int((x2 - x1 - 0.3) / 1.0) + 1, 1.0):
            self.square(CONT, cx, base + 0.6, CONT_SIZE)
        trunk = (side or self.left)[net]
        self.box(METAL1, min(x1, trunk - 0.2), y1 + 0.05, max(x2, trunk + 0.2), y2 - 0.05)
        self.via([(VIA1, METAL2), (VIA2, None)], trunk, base + 0.6)
        self.join(net, trunk, base + 0.6)
        return base + 1.2

    # Tie that carries its net along itself, with no trunk of its own
    def strip(self, x1, y1, x2, y2, net):
        upright = y2 - y1 > x2 - x1
        self.box(ACTIV, x1, y1, x2, y2)
        if net == "vss":
            self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if upright:
            for cy in centred((y1 + y2) / 2, int((y2 - y1 - 0.3) / 1.0) + 1, 1.0):
                self.square(CONT, (x1 + x2) / 2, cy, CONT_SIZE)
        else:
            for cx in centred((x1 + x2) / 2, int((x2 - x1 - 0.3) / 1.0) + 1, 1.0):
                self.square(CONT, cx, (y1 + y2) / 2, CONT_SIZE)
        self.box(METAL1, x1, y1, x2, y2)

    # --------------------------------------------------------------------------
    # PMOS array: rows in an n-well of its own
    # --------------------------------------------------------------------------

    # Ties run below, between and above the two halves, which keeps every P+
    # Activ within the 20 um of LU.a (section 7.2). The ties go to the well's
    # net on the first set of trunks.
    def array(self, x, base, rows, devices, tracks, well, pitch=PMOS_PITCH, length=PMOS_L,
              bus=None, trunks=None, sparse=False):
        trunks = trunks or (self.left,)
        right = row_right(x, rows, pitch, length)
        start = base
        base = self.tie(x, right, base + WELL_MARGIN - 0.3, well, trunks[0])
        count = len(rows) * (len(rows[0].split()) + 2)
        for number, pattern in enumerate(reversed(rows)):
            letters = ["D"] + pattern.split() + ["D"]
            fingers = [devices[letter] if facing(number * len(letters) + column, count) else devices[letter][::-1]
                       for column, letter in enumerate(letters)]
            used = {net for nets in fingers for net in nets}
            row_tracks = [net for net in tracks if net in used] if sparse else tracks
            bottom, base = self.row(x, base, PMOS_W, length, fingers, row_tracks, pitch, bus=bus, trunks=trunks)
            self.box(PSD, x - 0.3, bottom - HEAD - 0.1, right + 0.3, bottom + PMOS_W + 0.4)
            if number == len(rows) // 2 - 1:
                base = self.tie(x, right, base, well, trunks[0])
        base = self.tie(x, right, base, well, trunks[0]) + WELL_MARGIN - 0.3
        self.box(NWELL, x - WELL_MARGIN, start, right + WELL_MARGIN, base)
        return base

    # --------------------------------------------------------------------------
    # MP6: two columns whose drains meet on one pout strap
    # --------------------------------------------------------------------------

    # The right column is mirrored, so each row's two drain strips face each
    # other across the 0.32 um gap and a Metal1 strap over both carries pout
    # straight down to the select switch. Sources and gates rise to their
    # Metal2 bars above the block, and pout crosses no other wire. The side
    # ties rise in Metal1 to the p5 bar, so MP6's well sits on its source.
    def output(self, x, y, switch_y, bars, trunks):
        island = PMOS_L + 2 * DIFF_END
        right = x + PMOS_PITCH + island
        for number in range(OUTPUT_ROWS):
            for column, nets in enumerate(OUTPUT):
                self.finger(x + column * PMOS_PITCH, y + number * OUTPUT_PITCH, PMOS_W, PMOS_L, nets)
        top = y + (OUTPUT_ROWS - 1) * OUTPUT_PITCH + PMOS_W
        self.box(PSD, x - 0.3, y - HEAD - 0.1, right + 0.3, top + 0.4)

        # pout strap, then one strip down to the switch's drain
        pout_x = x + (island + PMOS_PITCH) / 2
        self.box(METAL1, x + island - 0.23, y, x + PMOS_PITCH + 0.23, top)
        self.box(METAL1, pout_x - 0.08, switch_y, pout_x + 0.08, y + 0.1)

        # side ties up to the p5 bar
        sides = (x - TIE_GAP - TIE_WIDTH, right + TIE_GAP)
        for tie_x in sides:
            self.strip(tie_x, y, tie_x + TIE_WIDTH, top, "p5")
            self.box(METAL1, tie_x, top, tie_x + TIE_WIDTH, bars["p5"] + VIA_PAD / 2)
        self.box(NWELL, sides[0] - WELL_MARGIN, y - WELL_MARGIN, sides[1] + TIE_WIDTH + WELL_MARGIN, top + WELL_MARGIN)

        # sources and gates up to their bars
        gate_bottom = y - HEAD_CONT - CONT_SIZE / 2 - 0.13
        straps = [("p5", x + 0.15, y, 0.08), ("p5", right - 0.15, y, 0.08)]
        straps += [("p5", tie_x + TIE_WIDTH / 2, top, 0.3) for tie_x in sides]
        straps += [("vcasp", x + column * PMOS_PITCH + island / 2, gate_bottom, 0.13) for column in (0, 1)]
        for net, sx, bottom, half in straps:
            self.box(METAL1, sx - half, bottom, sx + half, bars[net])
            self.via([(VIA1, None)], sx, bars[net])
            self.square(METAL1, sx, bars[net], VIA_PAD)
        for net, level in bars.items():
            xs = [sx for name, sx, _, _ in straps if name == net]
            for side in trunks:
                if net in side:
                    xs.append(side[net])
                    self.join(net, side[net], level)
            self.box(METAL2, min(xs) - 0.25, level - BUS_WIDTH / 2, max(xs) + 0.25, level + BUS_WIDTH / 2)
        return top

    # --------------------------------------------------------------------------
    # MIM capacitor, both plates brought up to stacks above its top edge
    # --------------------------------------------------------------------------

    # The cap stack's Metal5 island keeps 0.3 um from the bottom plate, where
    # M5.b (section 5.17) asks 0.21 um.
    def capacitor(self, x, y, top_stack, bottom_stack):
        self.box(MIM, x, y, x + CAP_SIDE, y + CAP_SIDE)
        self.box(METAL5, x - 0.6, y - 0.6, x + CAP_SIDE + 0.6, y + CAP_SIDE + 0.6)
        self.box(TOP_METAL1, x + 0.03, y + 0.03, x + CAP_SIDE - 0.03, y + CAP_SIDE - 0.03)
        count = int((CAP_SIDE - 0.9 - 0.42) / VMIM_PITCH) + 1
        for cx in centred(x + CAP_SIDE / 2, count, VMIM_PITCH):
            for cy in centred(y + CAP_SIDE / 2, count, VMIM_PITCH):
                self.square(VMIM, cx, cy, 0.42)

        # bottom plate up a Metal5 tab to its Metal2 track
        bx, by = bottom_stack
        self.box(METAL5, bx - 0.3, y + CAP_SIDE, bx + 0.3, by + 0.3)
        self.via([(VIA2, METAL3), (VIA3, METAL4), (VIA4, None)], bx, by)
        self.label("cap_b", METAL5, bx, y + CAP_SIDE + 0.3)

        # top plate up a TopMetal1 tab over a Metal5 island, then down to its track
        tx, ty = top_stack
        self.box(TOP_METAL1, tx - 1.0, y + CAP_SIDE - 1.0, tx + 1.0, ty + 1.0)
        self.square(METAL5, tx, ty, 1.8)
        self.square(TOP_VIA1, tx, ty, 0.42)
        self.via([(VIA2, METAL3), (VIA3, METAL4), (VIA4, None)], tx, ty)
        self.label("cap", TOP_METAL1, tx, ty)

    # --------------------------------------------------------------------------
    # Metal3 trunks that join the channels
    # --------------------------------------------------------------------------

    def trunks(self):
        for (net, x), levels in self.junctions.items():
            self.box(METAL3, x - TRUNK_WIDTH / 2, min(levels) - 0.3, x + TRUNK_WIDTH / 2, max(levels) + 0.3)
            for y in levels:
                self.square(VIA2, x, y, VIA_SIZE)
            if net in TRUNK_PORTS and x == self.left[net]:
                self.label(net, METAL3, x, min(levels))


# ------------------------------------------------------------------------------
# Floorplan: NMOS pair with the cascode groups over it, capacitor, switches and
# MP6 in a column right of them, mirror array across the top, trim block on
# the right over the pair's end
# ------------------------------------------------------------------------------

def build():
    core = Core()
    mn3_x = ROW_X - 2 * MN3_PITCH
    nmos_right = ROW_X + 9 * NMOS_PITCH + NMOS_L + 2 * DIFF_END
    cascode_right = row_right(ROW_X, MP3_ROWS)
    output_x = cascode_right + 2 * WELL_MARGIN + TIE_GAP + TIE_WIDTH + WELL_GAP
    pout_x = output_x + (PMOS_L + 2 * DIFF_END + PMOS_PITCH) / 2
    switch_x = pout_x - 0.15

    # The splitters stand right of the mirror's well, with q and vcasp on
    # their left and the trim trunks on their right.
    splitter_x = row_right(ROW_X, MIRROR_ROWS) + 2 * WELL_MARGIN + WELL_GAP
    splitter_right = row_right(splitter_x, SPLITTER_ROWS, SPLITTER_PITCH, SPLITTER_L)
    trim = {net: splitter_x - 3.0 + i * TRUNK_PITCH for i, net in enumerate(TRIM_LEFT)}
    trim.update({net: splitter_right + 2.0 + i * TRUNK_PITCH for i, net in enumerate(TRIM_RIGHT)})
    edge = max(nmos_right, trim["vss"]) + 1.0

    # NMOS pair and MN3 over one channel, substrate ties below and above
    base = core.tie(ROW_X, nmos_right, 0.0, "vss")
    fingers = [PAIR[letter] if column < 5 else PAIR[letter][::-1]
               for column, letter in enumerate(NMOS_ROW.split())]
    widths = [PAIR_W[letter] for letter in NMOS_ROW.split()]
    _, top = core.row(ROW_X, base, widths, NMOS_L, fingers, NMOS_TRACKS, NMOS_PITCH, {"gd": [mn3_x]},
                      trunks=(core.left, {"gn": trim["gn"], "vss": trim["vss"]}))
    _, mn3_top = core.row(mn3_x, base, MN3_W, MN3_L, MN3, NMOS_TRACKS, MN3_PITCH)
    tie_x = cascode_right + WELL_MARGIN + TIE_GAP
    nmos_top = core.tie(ROW_X, tie_x + TIE_WIDTH, max(top, mn3_top), "vss")

    # The capacitor sits above the pair's row, under the switches, so that
    # its plates cover none of the pair's tracks.
    cap_x = switch_x - 1.0
    cap_y = nmos_top + 1.0

    # Switches over their own channel just above the capacitor
    switch_base = cap_y + CAP_SIDE + 1.3
    level = core.levels(switch_base, SWITCH_TRACKS)
    top_stack = (switch_x + 2 * STACK_STEP, level["cap"])
    bottom_stack = (switch_x + 3 * STACK_STEP, level["cap_b"])
    reach = {"cap": [top_stack[0]], "cap_b": [bottom_stack[0]]}
    switch_y, _ = core.row(switch_x, switch_base, SWITCH_W, SWITCH_L, SWITCHES, SWITCH_TRACKS, SWITCH_PITCH, reach)
    gate_x = switch_x + DIFF_END + SWITCH_L / 2
    core.label("sel_h", METAL2, gate_x, level["sel_h"])
    core.label("rst_h", METAL2, gate_x + SWITCH_PITCH, level["rst_h"])
    core.capacitor(cap_x, cap_y, top_stack, bottom_stack)

    # The switches sit over 20 um from the pair's ties (LU.b, section 7.2), so
    # a substrate tie climbs from the upper one beside the capacitor and ends
    # left of them.
    core.strip(tie_x, nmos_top - 0.35, tie_x + TIE_WIDTH, switch_y + SWITCH_W, "vss")
    core.strip(tie_x + TIE_WIDTH, switch_y + SWITCH_W - TIE_WIDTH, switch_x - 0.5, switch_y + SWITCH_W, "vss")

    # Cascode groups over the NMOS pair, each in its own well
    mp4_top = core.array(ROW_X, nmos_top + 1.5, MP4_ROWS, MP4, MP4_TRACKS, "p2", bus="vcasp")
    cascode_top = core.array(ROW_X, mp4_top + WELL_GAP, MP3_ROWS, MP3, MP3_TRACKS, "p1", bus="vcasp")

    # MP6 over the switches. The vcasp and p5 bars run to their trunks in the
    # seam between its well and the mirror's.
    output_y = switch_y + SWITCH_W + WELL_SPACE + WELL_MARGIN
    output_top = output_y + (OUTPUT_ROWS - 1) * OUTPUT_PITCH + PMOS_W
    seam = max(cascode_top, output_top + WELL_MARGIN)
    bars = {"vcasp": seam + 0.3, "p5": seam + 1.0}
    tie_base = seam + WELL_GAP + WELL_MARGIN - 0.3
    core.output(output_x, output_y, switch_y, bars, (core.left, {"vcasp": trim["vcasp"]}))

    top = core.array(ROW_X, seam + WELL_GAP, MIRROR_ROWS, MIRROR, MIRROR_TRACKS, "vdd", bus="gp",
                     trunks=(core.left, {"q": trim["q"]}))

    # The clamps stand right of the q trunk in a bay of the mirror's well, on
    # the level of its lowest row, whose tie is drawn out under them. Their
    # tracks continue the mirror's, so p1, p2 and p5 gain 14 to 20 um of
    # Metal2. A well of their own would need a vdd trunk on the right.
    mirror_right = row_right(ROW_X, MIRROR_ROWS)
    clamp_x = splitter_x
    clamp_right = clamp_x + (len(CLAMP) - 1) * CLAMP_PITCH + CLAMP_L + 2 * DIFF_END
    core.strip(mirror_right, tie_base + 0.3, clamp_right, tie_base + 0.9, "vdd")
    clamp_bottom, clamp_top = core.row(clamp_x, tie_base + 1.2, CLAMP_W, CLAMP_L, CLAMP, CLAMP_TRACKS, CLAMP_PITCH,
                                       {"pd_hb": [edge - 0.25]}, trunks=(core.left, {"q": trim["q"]}))
    core.box(PSD, clamp_x - 0.3, clamp_bottom - HEAD - 0.1, clamp_right + 0.3, clamp_top)
    core.box(NWELL, mirror_right, seam + WELL_GAP, clamp_right + WELL_MARGIN, clamp_top + WELL_MARGIN)
    core.label("pd_hb", METAL2, edge - 0.3, core.levels(tie_base + 1.2, CLAMP_TRACKS)["pd_hb"])

    # Splitters in the q well, above the capacitor's top edge
    splitter_y = switch_base
    core.array(splitter_x, splitter_y, SPLITTER_ROWS, SPLITTER, SPLITTER_TRACKS, "q", SPLITTER_PITCH,
               SPLITTER_L, bus="vcasp", trunks=(trim,), sparse=True)

    # Trim switches under the splitters' right end, steering switches
    # rightmost to keep gn short, then the dumps and MX. They share one
    # channel whose trim_b and trim_n tracks run out to the cell's edge, with
    # a substrate tie below. MX is the tallest finger, so it sets the row's
    # clearance to the q well. Its top edge is 19 um above the tie, so one
    # more track in this channel would break LU.b (20 um).
    trim_bottom = splitter_y - WELL_SPACE - DIODE_W
    trim_base = trim_bottom - 1.5 - (len(TRIM_TRACKS) - 1) * TRACK_PITCH
    steer_x = splitter_right - 4 * SWITCH_PITCH - SWITCH_L - 2 * DIFF_END
    dump_x = steer_x - 5 * SWITCH_PITCH
    diode_x = dump_x - NMOS_PITCH
    core.tie(diode_x, splitter_right, trim_base - 1.2, "vss", trim)

    ports = {net: [edge - 0.25] for net in TRIM_PORTS}
    core.row(diode_x, trim_base, DIODE_W, DIODE_L, DIODE, TRIM_TRACKS, NMOS_PITCH, trunks=(trim,))
    core.row(dump_x, trim_base, SWITCH_W, SWITCH_L, DUMPS, TRIM_TRACKS, SWITCH_PITCH, ports, trunks=(trim,))
    core.row(steer_x, trim_base, SWITCH_W, SWITCH_L, STEERS, TRIM_TRACKS, SWITCH_PITCH, ports, trunks=(trim,))

    level = core.levels(trim_base, TRIM_TRACKS)
    for net in TRIM_PORTS:
        core.label(net, METAL2, edge - 0.3, level[net])
    core.trunks()

    # q is a port for the well junction capacitance that the channel adds
    core.label("q", METAL3, trim["q"], min(core.junctions[("q", trim["q"])]))

    # Every device is a thick-oxide one, so one ThickGateOx box covers them all
    core.box(THICK_OXIDE, mn3_x - 1.0, -1.0, edge, top)
    return core.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the CMI core cell")
    parser.add_argument("--out", default="build/gds/cmi_core.gds", help="GDS file to write")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if out.suffix != ".gds":
        parser.error(f"--out must name a .gds file, not {args.out}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = build()
    library.add(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x1, y1), (x2, y2) = cell.bounding_box()
    print(f"layout_core: wrote {out}, {x2 - x1:.2f} um x {y2 - y1:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
