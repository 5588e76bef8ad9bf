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

# Every finger has an Activ island of its own, 0.32 um from the next one, so
# that no two fingers share a source or drain and all see the same edges.

NMOS_W        = 10.0
NMOS_L        = 10.0
PMOS_W        = 1.7
PMOS_L        = 10.0
SWITCH_W      = 0.3
SWITCH_L      = 0.45
FINGER_PITCH  = 11.0
SWITCH_PITCH  = 1.8
TRACK_PITCH   = 0.7
TRUNK_PITCH   = 1.0
ROW_X         = 11.0
CAP_SIDE      = 31.56
VMIM_PITCH    = 1.26
BOTTOM_STACK  = 1.8      # bottom plate via stack, left of the MIM
TOP_STACK     = 5.0      # top plate via stack, left of the MIM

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
VIA_SIZE      = 0.19     # V1.a, Vn.a
VIA_PAD       = 0.29
BUS_WIDTH     = 0.40
TRUNK_WIDTH   = 0.50
WELL_MARGIN   = 1.00     # NW.c1 and NW.e1 ask 0.62

# ------------------------------------------------------------------------------
# Devices and finger patterns
# ------------------------------------------------------------------------------

# Unit fingers of the two PMOS arrays, top row first, before a dummy is added
# at each end of every row. The table is point-symmetric about its centre, so
# the centroid of every device lies there.
#
#   letter   mirror array   cascode array   fingers
#   A        MP1            MP3             30
#   B        MP2            MP4             28
#   C        MP5            MP6             30
PMOS_ROWS = (
    "C A B C A B C A B C A",
    "A B C A B C A B C A B",
    "B C A B C A B C A B C",
    "C A B C A B C A B C A",
    "A C B A C B A C B A C",
    "C B A C B A C B A C B",
    "B A C B A C B A C B A",
    "A C B A C B A C B A C",
)

# Dummy fingers (D) are off, with every terminal on the supply of their well
MIRROR = {"A": ("vdd", "gp", "p1"), "B": ("vdd", "gp", "p2"), "C": ("vdd", "gp", "p5"), "D": ("vdd",) * 3}
CASCODE = {"A": ("p1", "vcasp", "gp"), "B": ("p2", "vcasp", "gn"), "C": ("p5", "vcasp", "pout"), "D": ("vdd",) * 3}

# MN1 (A) and MN2 (B), mirrored about the centre of the row
NMOS_ROW = "D A B B A A B B A D"
PAIR = {"A": ("det", "gn", "gp"), "B": ("vss", "gn", "gn"), "D": ("vss",) * 3}

# Metal2 tracks of each channel, bottom first
MIRROR_TRACKS  = ("p1", "p2", "p5", "vdd", "gp")
CASCODE_TRACKS = ("vcasp", "p5", "pout", "vdd", "gn", "p2", "p1", "gp")
NMOS_TRACKS    = ("cap_b", "cap", "rst_h", "sel_h", "pout", "vss", "gp", "det", "gn")

# Metal3 trunks at the left edge, left first, and those that carry a port
TRUNKS = ("vdd", "p5", "p2", "p1", "gp", "vcasp", "gn", "pout", "det", "vss")
TRUNK_PORTS = ("vdd", "vss", "det", "gn", "gp", "vcasp")


def snap(value):
    return round(value / 0.005) * 0.005


def centred(centre, count, step):
    return [centre + (i - (count - 1) / 2) * step for i in range(count)]


class Core:
    def __init__(self):
        self.cell = gdstk.Cell("cmi_core")
        self.junctions = {net: [] for net in TRUNKS}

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

    # --------------------------------------------------------------------------
    # Transistor finger on its own Activ island, gate contacts below it
    # --------------------------------------------------------------------------

    def finger(self, x, y, width, length, nets):
        left, gate, right = nets
        island = length + 2 * DIFF_END
        self.box(ACTIV, x, y, x + island, y + width)
        self.box(GATPOLY, x + DIFF_END, y - HEAD, x + DIFF_END + length, y + width + END_CAP)

        # Gate contacts stay 0.2 um in from the poly ends so that their pad
        # clears the source and drain strips.
        gate_x = x + DIFF_END + length / 2
        gate_y = y - HEAD_CONT - CONT_SIZE / 2
        columns = centred(gate_x, max(1, int((length - 0.56) / CONT_STEP) + 1), CONT_STEP)
        for cx in columns:
            self.square(CONT, cx, gate_y, CONT_SIZE)
        self.box(METAL1, columns[0] - 0.13, gate_y - 0.13, columns[-1] + 0.13, gate_y + 0.13)

        strips = (x + 0.15, x + island - 0.15)
        for sx in strips:
            for cy in centred(y + width / 2, int((width - 0.30) / CONT_STEP) + 1, CONT_STEP):
                self.square(CONT, sx, cy, CONT_SIZE)
        return [(strips[0], y + width, left), (gate_x, gate_y, gate), (strips[1], y + width, right)]

    # --------------------------------------------------------------------------
    # Row of fingers above a channel of Metal2 tracks
    # --------------------------------------------------------------------------

    @staticmethod
    def levels(base, tracks):
        return {net: base + 0.5 + i * TRACK_PITCH for i, net in enumerate(tracks)}

    def row(self, x, base, width, length, fingers, tracks, pitch=FINGER_PITCH, reach=None):
        level = self.levels(base, tracks)
        bottom = base + 0.5 + (len(tracks) - 1) * TRACK_PITCH + 1.0
        span = {}
        for i, nets in enumerate(fingers):
            for sx, top, net in self.finger(x + i * pitch, bottom, width, length, nets):
                self.box(METAL1, sx - 0.08, level[net], sx + 0.08, top)
                self.via([(VIA1, None)], sx, level[net])
                self.square(METAL1, sx, level[net], VIA_PAD)
                span.setdefault(net, []).append(sx)

        for net, xs in span.items():
            xs = xs + list((reach or {}).get(net, ()))
            if net in self.junctions:
                xs.append(self.trunk_x(net))
                self.junctions[net].append(level[net])
            self.box(METAL2, min(xs) - 0.25, level[net] - BUS_WIDTH / 2, max(xs) + 0.25, level[net] + BUS_WIDTH / 2)
        return bottom, bottom + width + 0.4

    # --------------------------------------------------------------------------
    # Well and substrate ties
    # --------------------------------------------------------------------------

    def tie(self, x1, x2, base, net):
        y1, y2 = base + 0.3, base + 0.9
        self.box(ACTIV, x1, y1, x2, y2)
        if net == "vss":
            self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        for cx in centred((x1 + x2) / 2, int((x2 - x1 - 0.3) / 1.0) + 1, 1.0):
            self.square(CONT, cx, base + 0.6, CONT_SIZE)
        trunk = self.trunk_x(net)
        self.box(METAL1, trunk - 0.2, y1 + 0.05, x2, y2 - 0.05)
        self.via([(VIA1, METAL2), (VIA2, None)], trunk, base + 0.6)
        self.junctions[net].append(base + 0.6)
        return base + 1.2

    # --------------------------------------------------------------------------
    # PMOS array: eight rows in an n-well
    # --------------------------------------------------------------------------

    # Ties run below, between and above the two halves, which keeps every P+
    # Activ within the 20 um of LU.a (section 7.2). Fingers alternate in
    # direction, so each device has as many sources on the left as on the right.
    def array(self, base, devices, tracks):
        right = ROW_X + 12 * FINGER_PITCH + PMOS_L + 2 * DIFF_END
        start = base
        base = self.tie(ROW_X, right, base + WELL_MARGIN - 0.3, "vdd")
        for number, pattern in enumerate(reversed(PMOS_ROWS)):
            letters = "D" + pattern.replace(" ", "") + "D"
            fingers = [devices[letter] if (number + column) % 2 else devices[letter][::-1]
                       for column, letter in enumerate(letters)]
            bottom, base = self.row(ROW_X, base, PMOS_W, PMOS_L, fingers, tracks)
            self.box(PSD, ROW_X - 0.3, bottom - HEAD - 0.1, right + 0.3, bottom + PMOS_W + 0.4)
            if number == 3:
                base = self.tie(ROW_X, right, base, "vdd")
        base = self.tie(ROW_X, right, base, "vdd") + WELL_MARGIN - 0.3
        self.box(NWELL, ROW_X - WELL_MARGIN, start, right + WELL_MARGIN, base)
        return base

    # --------------------------------------------------------------------------
    # MIM capacitor, top plate out to the left on TopMetal1
    # --------------------------------------------------------------------------

    def capacitor(self, x, y, top_track, bottom_track):
        self.box(MIM, x, y, x + CAP_SIDE, y + CAP_SIDE)
        self.box(METAL5, x - 3.0, y - 0.6, x + CAP_SIDE + 0.6, y + CAP_SIDE + 0.6)
        self.box(TOP_METAL1, x + 0.03, y + 0.03, x + CAP_SIDE - 0.03, y + CAP_SIDE - 0.03)
        count = int((CAP_SIDE - 0.9 - 0.42) / VMIM_PITCH) + 1
        for cx in centred(x + CAP_SIDE / 2, count, VMIM_PITCH):
            for cy in centred(y + CAP_SIDE / 2, count, VMIM_PITCH):
                self.square(VMIM, cx, cy, 0.42)

        # bottom plate down to its Metal2 track
        self.via([(VIA2, METAL3), (VIA3, METAL4), (VIA4, None)], x - BOTTOM_STACK, bottom_track)
        self.label("cap_b", METAL5, x - BOTTOM_STACK, y)

        # top plate over a Metal5 island, then down to its Metal2 track
        self.box(TOP_METAL1, x - TOP_STACK - 1.0, top_track - 1.0, x + 1.0, top_track + 1.0)
        self.square(METAL5, x - TOP_STACK, top_track, 1.8)
        self.square(TOP_VIA1, x - TOP_STACK, top_track, 0.42)
        self.via([(VIA2, METAL3), (VIA3, METAL4), (VIA4, None)], x - TOP_STACK, top_track)
        self.label("cap", TOP_METAL1, x - 3.0, top_track)

    # --------------------------------------------------------------------------
    # Metal3 trunks that join the channels
    # --------------------------------------------------------------------------

    def trunk_x(self, net):
        return 0.75 + TRUNKS.index(net) * TRUNK_PITCH

    def trunks(self):
        for net, levels in self.junctions.items():
            x = self.trunk_x(net)
            self.box(METAL3, x - TRUNK_WIDTH / 2, min(levels) - 0.3, x + TRUNK_WIDTH / 2, max(levels) + 0.3)
            for y in levels:
                self.square(VIA2, x, y, VIA_SIZE)
            if net in TRUNK_PORTS:
                self.label(net, METAL3, x, min(levels))


# ------------------------------------------------------------------------------
# Floorplan: NMOS pair, switches and capacitor at the bottom, cascode array,
# mirror array on top
# ------------------------------------------------------------------------------

def build():
    core = Core()

    nmos_right = ROW_X + 9 * FINGER_PITCH + NMOS_L + 2 * DIFF_END
    switch_x = nmos_right + 0.8
    switch_right = switch_x + SWITCH_PITCH + SWITCH_L + 2 * DIFF_END
    cap_x = switch_right + TOP_STACK + 2.0

    # NMOS pair and switches over one channel, substrate ties below and above
    base = core.tie(ROW_X, switch_right, 0.0, "vss")
    level = core.levels(base, NMOS_TRACKS)
    fingers = [PAIR[letter] if column < 5 else PAIR[letter][::-1]
               for column, letter in enumerate(NMOS_ROW.split())]
    _, top = core.row(ROW_X, base, NMOS_W, NMOS_L, fingers, NMOS_TRACKS)
    switches = [("pout", "sel_h", "cap"), ("cap", "rst_h", "cap_b")]
    reach = {"cap": [cap_x - TOP_STACK], "cap_b": [cap_x - BOTTOM_STACK]}
    core.row(switch_x, base, SWITCH_W, SWITCH_L, switches, NMOS_TRACKS, SWITCH_PITCH, reach)
    gate_x = switch_x + DIFF_END + SWITCH_L / 2
    core.label("sel_h", METAL2, gate_x, level["sel_h"])
    core.label("rst_h", METAL2, gate_x + SWITCH_PITCH, level["rst_h"])
    core.capacitor(cap_x, base, level["cap"], level["cap_b"])
    top = core.tie(ROW_X, switch_right, top, "vss")

    # PMOS arrays clear of the capacitor
    top = core.array(max(top, base + CAP_SIDE + 0.6) + 1.5, CASCODE, CASCODE_TRACKS)
    top = core.array(top, MIRROR, MIRROR_TRACKS)
    core.trunks()

    # Every device is a thick-oxide one, so one ThickGateOx box covers them all
    right = ROW_X + 12 * FINGER_PITCH + PMOS_L + 2 * DIFF_END
    core.box(THICK_OXIDE, ROW_X - 1.0, -1.0, max(right, switch_right) + 1.0, top)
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
