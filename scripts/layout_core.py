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

NMOS_L        = 10.0
PMOS_W        = 1.7
PMOS_L        = 1.5
SWITCH_W      = 0.3
SWITCH_L      = 0.45
NMOS_PITCH    = 11.0
PMOS_PITCH    = 2.5
OUTPUT_PITCH  = 2.8      # rows of the MP6 columns
OUTPUT_ROWS   = 15
SWITCH_PITCH  = 1.8
TRACK_PITCH   = 1.0
TRUNK_PITCH   = 1.5
ROW_X         = 15.0
CAP_SIDE      = 31.56
VMIM_PITCH    = 1.26
STACK_STEP    = 2.0      # cap and cap_b stacks, right of the switches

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

# ------------------------------------------------------------------------------
# Devices and finger patterns
# ------------------------------------------------------------------------------

# Unit fingers of the two PMOS arrays, top row first, before a dummy is added
# at each end of every row. The mirror table is point-symmetric about its
# centre, so the centroid of every device lies there. The cascodes' mismatch
# hardly moves their current, so MP3 and MP4 each take rows of their own, and
# the gp and gn tracks run only through those rows.
#
#   letter   mirror array   fingers   cascode array   fingers
#   A        MP1            30        MP3             30
#   B        MP2            26        MP4             26
#   C        MP5            30        -
#   D        dummy          2         dummy           8
MIRROR_ROWS = (
    "C A B C A B C A B C A",
    "A B C A B C A B C A B",
    "D C A B C A B C A B C",
    "C A B C A B C A B C A",
    "A C B A C B A C B A C",
    "C B A C B A C B A C D",
    "B A C B A C B A C B A",
    "A C B A C B A C B A C",
)
CASCODE_ROWS = (
    "D D D B B B B B",
    "B B B B B B B B",
    "B B B B B B B B",
    "B B B B B D D D",
    "D A A A A A A A",
    "A A A A A A A A",
    "A A A A A A A A",
    "A A A A A A A D",
)

# The mismatch of a cascode hardly moves its current, so MP6 stays out of both
# arrays and sits by the select switch to keep pout short. Its 30 fingers
# stand in two columns of 15.
OUTPUT = (("p5", "vcasp", "pout"), ("pout", "vcasp", "p5"))

# Dummy fingers (D) are off, with every terminal on the supply of their well
MIRROR = {"A": ("vdd", "gp", "p1"), "B": ("vdd", "gp", "p2"), "C": ("vdd", "gp", "p5"), "D": ("vdd",) * 3}
CASCODE = {"A": ("p1", "vcasp", "gp"), "B": ("p2", "vcasp", "gn"), "D": ("vdd",) * 3}

# MN1 (A) and MN2 (B), mirrored about the centre of the row. MN1's fingers
# are 10 % wider, which centres the detector bias.
NMOS_ROW = "D A B B A A B B A D"
PAIR = {"A": ("det", "gn", "gp"), "B": ("vss", "gn", "gn"), "D": ("vss",) * 3}
PAIR_W = {"A": 2.75, "B": 2.5, "D": 2.5}

# Select and reset switches
SWITCHES = (("pout", "sel_h", "cap"), ("cap", "rst_h", "cap_b"))

# Metal2 tracks of each channel, bottom first
MIRROR_TRACKS  = ("p1", "p2", "p5", "vdd", "gp")
CASCODE_TRACKS = ("vcasp", "vdd", "gn", "p2", "p1", "gp")
NMOS_TRACKS    = ("vss", "gp", "det", "gn")
SWITCH_TRACKS  = ("cap", "cap_b", "rst_h", "sel_h")

# Metal3 trunks at the left edge, left first, and those that carry a port
TRUNKS = ("vdd", "p5", "p2", "p1", "gp", "vcasp", "gn", "det", "vss")
TRUNK_PORTS = ("vdd", "vss", "det", "gn", "gp", "vcasp")


def snap(value):
    return round(value / 0.005) * 0.005


def centred(centre, count, step):
    return [centre + (i - (count - 1) / 2) * step for i in range(count)]


def array_right(rows):
    return ROW_X + (len(rows[0].split()) + 1) * PMOS_PITCH + PMOS_L + 2 * DIFF_END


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

    # A net with no track in the channel is left on its strip, to be joined
    # from above (pout at the select switch).
    # width is one value for the row or one per finger
    # Gates on the bus net are joined by a poly bar below the fingers, and
    # only the first of them drops to its track. This keeps gp's Metal2 out
    # of the mirror rows.
    def row(self, x, base, width, length, fingers, tracks, pitch, reach=None, bus=None):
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
            if net in self.junctions:
                xs.append(self.trunk_x(net))
                self.junctions[net].append(level[net])
            self.box(METAL2, min(xs) - 0.25, level[net] - BUS_WIDTH / 2, max(xs) + 0.25, level[net] + BUS_WIDTH / 2)
        if len(on_bus) > 1:
            self.box(GATPOLY, x + on_bus[0] * pitch + DIFF_END, bottom - HEAD,
                     x + on_bus[-1] * pitch + DIFF_END + length, bottom - POLY_BUS_TOP)
        return bottom, bottom + max(widths) + 0.4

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

    # Tie that carries its net along itself, with no trunk of its own
    def strip(self, x1, y1, x2, y2, net, bare=0.0):
        upright = y2 - y1 > x2 - x1
        self.box(ACTIV, x1, y1, x2, y2)
        if net == "vss":
            self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if upright:
            for cy in centred((y1 + y2 - bare) / 2, int((y2 - y1 - bare - 0.3) / 1.0) + 1, 1.0):
                self.square(CONT, (x1 + x2) / 2, cy, CONT_SIZE)
        else:
            for cx in centred((x1 + x2) / 2, int((x2 - x1 - 0.3) / 1.0) + 1, 1.0):
                self.square(CONT, cx, (y1 + y2) / 2, CONT_SIZE)
        self.box(METAL1, x1, y1, x2, y2)

    # --------------------------------------------------------------------------
    # PMOS array: eight rows in an n-well
    # --------------------------------------------------------------------------

    # Ties run below, between and above the two halves, which keeps every P+
    # Activ within the 20 um of LU.a (section 7.2). Fingers alternate in
    # direction, counted along the rows, so each device has as many sources on
    # the left as on the right.
    # The ties and the well may reach further right than the fingers, to
    # meet the ties that climb beside MP6.
    def array(self, base, rows, devices, tracks, reach=0.0, bus=None):
        right = max(array_right(rows), reach)
        start = base
        base = self.tie(ROW_X, right, base + WELL_MARGIN - 0.3, "vdd")
        for number, pattern in enumerate(reversed(rows)):
            letters = ["D"] + pattern.split() + ["D"]
            fingers = [devices[letter] if (number * len(letters) + column) % 2 else devices[letter][::-1]
                       for column, letter in enumerate(letters)]
            bottom, base = self.row(ROW_X, base, PMOS_W, PMOS_L, fingers, tracks, PMOS_PITCH, bus=bus)
            self.box(PSD, ROW_X - 0.3, bottom - HEAD - 0.1, right + 0.3, bottom + PMOS_W + 0.4)
            if number == len(rows) // 2 - 1:
                base = self.tie(ROW_X, right, base, "vdd")
        base = self.tie(ROW_X, right, base, "vdd") + WELL_MARGIN - 0.3
        self.box(NWELL, ROW_X - WELL_MARGIN, start, right + WELL_MARGIN, base)
        return base

    # --------------------------------------------------------------------------
    # MP6: two columns whose drains meet on one pout strap
    # --------------------------------------------------------------------------

    # The right column is mirrored, so each row's two drain strips face each
    # other across the 0.32 um gap and a Metal1 strap over both carries pout
    # straight down to the select switch. Sources and gates rise to their
    # Metal2 bars above the block, and pout crosses no other wire.
    def output(self, x, y, switch_y, bars, tie_top):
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

        # sources and gates up to their bars
        gate_bottom = y - HEAD_CONT - CONT_SIZE / 2 - 0.13
        straps = [("p5", x + 0.15, y, 0.08), ("p5", right - 0.15, y, 0.08)]
        straps += [("vcasp", x + column * PMOS_PITCH + island / 2, gate_bottom, 0.13) for column in (0, 1)]
        for net, sx, bottom, half in straps:
            self.box(METAL1, sx - half, bottom, sx + half, bars[net])
            self.via([(VIA1, None)], sx, bars[net])
            self.square(METAL1, sx, bars[net], VIA_PAD)
        for net, level in bars.items():
            far = max(sx for name, sx, _, _ in straps if name == net)
            self.box(METAL2, self.trunk_x(net) - 0.25, level - BUS_WIDTH / 2, far + 0.25, level + BUS_WIDTH / 2)
            self.junctions[net].append(level)

        # Side ties up into the mirror array's lowest tie, which brings vdd.
        # Their contacts stop 1 um short of it to keep Cnt.b.
        for tie_x in (x - TIE_GAP - TIE_WIDTH, right + TIE_GAP):
            self.strip(tie_x, y, tie_x + TIE_WIDTH, tie_top, "vdd", bare=1.0)
        self.box(NWELL, x - TIE_GAP - TIE_WIDTH - WELL_MARGIN, y - WELL_MARGIN,
                 right + TIE_GAP + TIE_WIDTH + WELL_MARGIN, tie_top)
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
# Floorplan: NMOS pair with the cascode array over it, capacitor, switches and
# MP6 in a column on the right, mirror array across the top
# ------------------------------------------------------------------------------

def build():
    core = Core()
    nmos_right = ROW_X + 9 * NMOS_PITCH + NMOS_L + 2 * DIFF_END
    output_x = array_right(CASCODE_ROWS) + 2 * WELL_MARGIN + TIE_GAP + TIE_WIDTH
    output_right = output_x + PMOS_PITCH + PMOS_L + 2 * DIFF_END
    pout_x = output_x + (PMOS_L + 2 * DIFF_END + PMOS_PITCH) / 2
    switch_x = pout_x - 0.15

    # NMOS pair over one channel, substrate ties below and above
    base = core.tie(ROW_X, nmos_right, 0.0, "vss")
    fingers = [PAIR[letter] if column < 5 else PAIR[letter][::-1]
               for column, letter in enumerate(NMOS_ROW.split())]
    widths = [PAIR_W[letter] for letter in NMOS_ROW.split()]
    _, top = core.row(ROW_X, base, widths, NMOS_L, fingers, NMOS_TRACKS, NMOS_PITCH)
    tie_x = array_right(CASCODE_ROWS) + WELL_MARGIN + TIE_GAP
    nmos_top = core.tie(ROW_X, tie_x + TIE_WIDTH, top, "vss")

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

    # Cascode array over the NMOS pair and MP6 over the switches. The vcasp and
    # p5 bars run to their trunks in the seam above both.
    cascode_top = core.array(nmos_top + 1.5, CASCODE_ROWS, CASCODE, CASCODE_TRACKS)
    output_y = switch_y + SWITCH_W + WELL_SPACE + WELL_MARGIN
    output_top = output_y + (OUTPUT_ROWS - 1) * OUTPUT_PITCH + PMOS_W
    seam = max(cascode_top, output_top + 1.0)
    mirror_start = seam + 1.0
    bars = {"vcasp": seam + 0.3, "p5": seam + 1.0}
    core.output(output_x, output_y, switch_y, bars, mirror_start + WELL_MARGIN + 0.6)
    core.box(NWELL, ROW_X - WELL_MARGIN, cascode_top - 0.1, output_x, mirror_start + 0.1)

    tie_reach = output_right + TIE_GAP + TIE_WIDTH
    top = core.array(mirror_start, MIRROR_ROWS, MIRROR, MIRROR_TRACKS, tie_reach, bus="gp")
    core.trunks()

    # Every device is a thick-oxide one, so one ThickGateOx box covers them all
    right = max(array_right(MIRROR_ROWS), tie_reach, cap_x + CAP_SIDE, nmos_right)
    core.box(THICK_OXIDE, ROW_X - 1.0, -1.0, right + 1.0, top)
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
