#!/usr/bin/env python3
# ==============================================================================
# model_bench.py : model parameters from block runs, checked on the frame
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
FRAME_DECK = ROOT / "benches" / "frame.sp"
CHANNEL = ROOT / "cells" / "channel.spice"
PARAMETER_FILE = "model_parameters.json"

# ------------------------------------------------------------------------------
# Measurement plan
# ------------------------------------------------------------------------------

# Closed-loop sweeps run down from the top current, so that every point
# starts from a running loop: a cold operating point at a few nA can settle
# on the loop's zero-current state. The bias sweep stops at the lowest input
# current, because at 1 nA junction leakage at 85 C alone is a tenth of the
# carried current and fails the dead-loop check of a running loop.
INPUT_CURRENTS = (2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 220e-9)
BIAS_SWEEP = (220e-9, min(INPUT_CURRENTS), -1e-9)
MIRROR_SWEEP = (220e-9, 5e-9, -5e-9)
TRIM_CODES = (0, model.RESET_CODE, model.CODES - 1)
MIRROR_CURRENTS = (5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 150e-9, 220e-9)
MIRROR_LEVELS = tuple(round(0.1 * step, 1) for step in range(15))
LEVEL_SWEEP = (0.0, 1.4, 0.02)
AC_LEVELS = (0.1, 0.4, 0.7, 1.0, 1.3)
AC_FREQUENCY = 100e3
HOLD_LEVEL = 0.25
CURRENT_STEP = 0.01
GATE_STEP = 1e-3
SWEEP_POINTS = 3

# The closed-loop sweeps fail to converge at single points under the tight
# tolerances and fall back to a transient operating point that can land on
# the zero-current state, so they run at reltol 1e-5 rather than 1e-6. The
# gn-held runs have one operating point and keep the tight tolerances.
SWEEP_OPTIONS = "reltol=1e-5 abstol=1e-14 itl1=1000"
HELD_OPTIONS = "reltol=1e-6 abstol=1e-14 vntol=1e-9 itl1=1000"

# Edges are run at half and twice the frame's photocurrent, so that the
# delay of each switch and the charge it leaves on cap can be told apart.
EDGE_SCALES = (0.5, 2.0)
EDGE_TIME = 1e-6
EDGE_STOP = 3e-6
EDGE_STEP = 1e-9
RAMP_FIT = (0.5e-6, 1.8e-6)
RAMP_CAPACITANCE = (0.1e-12, 10e-12)
BEFORE_EDGE = (0.6e-6, 0.1e-6)

NOISE_TEMP = 85.0
NOISE_CURRENT = 5e-9
NOISE_LEVEL = 0.05
NOISE_BAND = (1.0, 1e9, 10)
NOISE_SWEEP = (220e-9, 5e-9, -5e-9)
HOLD_RESIDUE = 0.01

# a carried current outside this window means a dead or stuck loop
CARRIED_WITHIN = 0.1
DETECTOR_LIMIT = 0.05

LOG_FAILURES = re.compile(r"error|interrupted|timestep too small|singular matrix|aborted", re.IGNORECASE)

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist and deck text
# ------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE value such as 20Meg, 8u or 1.5e-12."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit_lines(text, name):
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise BenchError(f"no complete subcircuit {name}")


def wire_loads(text, ground="vss"):
    """Capacitance from each net of the channel to ground, by net."""
    loads = {}
    for line in subcircuit_lines(text, "channel"):
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise BenchError(f"channel: unparsed capacitor {line!r}")
        nets = {words[1].lower(), words[2].lower()}
        if ground not in nets or len(nets) != 2:
            raise BenchError(f"channel: capacitor {words[0]} does not return to {ground}")
        (net,) = nets - {ground}
        loads[net] = loads.get(net, 0.0) + spice_number(words[3])
    return loads


def frame_settings(text):
    """Photocurrent and column line load of the frame deck."""
    settings = {}
    for raw in text.splitlines():
        words = raw.split(";")[0].split()
        if len(words) >= 4 and words[0].lower() == "idet":
            settings["current"] = spice_number(words[3])
        elif len(words) >= 4 and words[0].lower() == "cline":
            settings["line"] = spice_number(words[3])
    missing = {"current", "line"} - set(settings)
    if missing:
        raise BenchError(f"frame deck: no {', '.join(sorted(missing))}")
    return settings


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"deck template keeps {', '.join(sorted(set(left)))}")
    return text


def frame_deck(text, header, netlist):
    """The frame deck with the corner's header and the extracted cells, and
    every $ROOT include made absolute."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise BenchError("frame deck has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def tag(value):
    """A photocurrent or level as it appears in deck loops and record names."""
    return f"{value:.6g}"


def sweep(start, stop, step):
    return f"{tag(start)} {tag(stop)} {tag(step)}"


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if LOG_FAILURES.search(line)]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name}: simulation failed ({reason}), see {log}")


def record(folder, name):
    try:
        return measure.read_table(str(folder / name))
    except measure.DataError as error:
        raise BenchError(str(error)) from None


def field(table, name, what):
    if name not in table:
        raise BenchError(f"{what}: no column {name!r}")
    return table[name]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def check_carried(what, carried, current, ratio=1.0):
    low, high = measure.expected_window(current * ratio, within=CARRIED_WITHIN)
    if not low <= carried <= high:
        raise measure.NoFigure(f"{what}: {carried:.4g} A carried for {current:.4g} A, "
                               f"so the loop is dead or stuck")


def check_detector(what, volts):
    worst = float(np.max(np.abs(volts)))
    if worst > DETECTOR_LIMIT:
        raise measure.NoFigure(f"{what}: detector node at {worst * 1e3:.1f} mV, so the loop is not running")


def closed_loop(table, currents, what="bias"):
    """Detector bias, gn and gp at the given photocurrents from the downward
    sweep, each a point of the sweep."""
    swept = field(table, "i-sweep", what)
    detector = field(table, "v(det)", what)
    gate = field(table, "v(gn)", what)
    mirror_gate = field(table, "v(gp)", what)
    carried = field(table, "i(vcap)", what)
    check_detector(what, detector)
    for current, out in zip(swept, carried):
        check_carried(what, out, current)
    points = {}
    for current in currents:
        match = np.nonzero(np.isclose(swept, current, rtol=1e-6, atol=0))[0]
        if match.size != 1:
            raise BenchError(f"{what}: {current:.4g} A is not a point of the sweep")
        index = match[0]
        points[current] = (float(detector[index]), float(gate[index]), float(mirror_gate[index]))
    return points


def trim_table(tables, codes, currents):
    """Detector bias against photocurrent at each trim code, one sweep each."""
    if len(tables) != len(codes):
        raise BenchError(f"trim: {len(tables)} bias records for {len(codes)} codes")
    rows = []
    for code, table in zip(codes, tables):
        points = closed_loop(table, currents, f"bias at code {code}")
        rows.append(tuple(points[current][0] for current in currents))
    return model.Trim(tuple(codes), tuple(currents), tuple(rows))


def mirror_column(table, currents, level):
    """N at the given photocurrents, one cap level."""
    swept = field(table, "i-sweep", "mirror")
    out = field(table, "i(vcap)", "mirror")
    held = field(table, "level_v", "mirror")
    if not np.allclose(held, level, rtol=0, atol=1e-9):
        raise BenchError(f"mirror record is for {held[0]:.4g} V, not {level:.4g} V")
    check_detector("mirror", field(table, "v(det)", "mirror"))
    for current, value in zip(swept, out):
        check_carried("mirror", value, current)
    order = np.argsort(swept)
    if currents[0] < swept[order][0] * (1 - 1e-6) or currents[-1] > swept[order][-1] * (1 + 1e-6):
        raise BenchError("mirror: table currents lie outside the sweep")
    return np.interp(currents, swept[order], (out / swept)[order])


def slope(x, y, what, span=None, spread=0.05):
    """Slope of a short held sweep. At the fast corner single points of a
    sweep can converge to another operating point, so the point farthest
    off the line is dropped when it lies more than spread of the span away,
    once. A second such point fails the run. The span is the record's own
    change unless given."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 5 or x.size != y.size or np.ptp(x) == 0:
        raise BenchError(f"{what}: needs five or more distinct points")
    keep = np.ones(x.size, dtype=bool)
    for allowed in (1, 0):
        fit = np.polyfit(x[keep], y[keep], 1)
        residual = np.abs(np.polyval(fit, x) - y) * keep
        worst = int(np.argmax(residual))
        limit = spread * (abs(fit[0] * np.ptp(x)) if span is None else span)
        if residual[worst] <= limit:
            return float(fit[0])
        if not allowed:
            break
        keep[worst] = False
    raise measure.NoFigure(f"{what}: the sweep jumps between operating points")


def loop_gains(gain, free, held, current):
    """A, gm2 and gamma at one photocurrent from the gn-held runs. The hold
    carries A I - I(MN2): A is its slope against photocurrent, -gm2 its slope
    against gn with det free, and A gm1 - gm2 with det held. The last is a
    small difference near the solver's floor, so its points are judged
    against the change of the det-free run."""
    swept = field(gain, "i-sweep", "gain")
    if not swept.min() < current < swept.max():
        raise BenchError(f"gain record does not straddle {current:.4g} A")
    for record, what in ((gain, "gain"), (free, "free"), (held, "held")):
        check_detector(what, field(record, "v(det)", what))
    loop_gain = slope(swept, field(gain, "i(vhold)", "gain"), "gain")
    free_slope = slope(field(free, "v-sweep", "free"), field(free, "i(vhold)", "free"), "free")
    gate = field(held, "v-sweep", "held")
    held_slope = slope(gate, field(held, "i(vhold)", "held"), "held", span=abs(free_slope * np.ptp(gate)))
    gm2 = -free_slope
    if gm2 <= 0:
        raise measure.NoFigure(f"gm2 {gm2:.3g} S at {current:.3g} A is not positive")
    if not 0 < loop_gain < 2:
        raise measure.NoFigure(f"loop gain {loop_gain:.4g} at {current:.3g} A, so the loop is not running")
    gamma = (held_slope + gm2) / gm2
    return loop_gain, gm2, gamma


def node_capacitance(tables):
    """Cint and the rest of the cap node, averaged over the held levels, from
    the AC current of the cap source and of the charge probe on cap_b."""
    totals, cints = [], []
    for table in tables:
        frequency = field(table, "frequency", "cap")[0]
        total = -field(table, "node_imag", "cap")[0] / (2 * math.pi * frequency)
        cint = field(table, "cint_imag", "cap")[0] / (2 * math.pi * frequency)
        if not 0 < cint < total:
            raise BenchError(f"cap: Cint {cint:.4g} F and node {total:.4g} F are not ordered and positive")
        totals.append(total)
        cints.append(cint)
    cint = float(np.mean(cints))
    return cint, float(np.mean(totals)) - cint


def follower_fit(table, order=3):
    """Polynomial of the follower's DC curve, and a check that it follows."""
    level = field(table, "v-sweep", "buffer")
    out = field(table, "v(out)", "buffer")
    supply = field(table, "supply", "buffer")
    gain = np.gradient(out, level)
    shift = out - level
    if np.any(supply <= 0) or not (np.all(gain > 0.5) and np.all(gain < 1.05)):
        raise measure.NoFigure("buffer: the follower does not follow its gate")
    if np.any(shift < 0.1) or np.any(shift > 1.8):
        raise measure.NoFigure("buffer: the follower's level shift lies outside 0.1 to 1.8 V")
    coefficients = np.polynomial.polynomial.polyfit(level, out, order)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(level, coefficients) - out))
    return tuple(float(value) for value in coefficients), (float(level[0]), float(level[-1])), float(residual)


def before(time, signal, edge):
    start, stop = edge - BEFORE_EDGE[0], edge - BEFORE_EDGE[1]
    if start < time[0]:
        raise BenchError("edge record starts too late to read the current before the edge")
    return measure.average(time, signal, start, stop)


def start_edge(table):
    """Mirrored current, reset level and the ramp's delay from the rst input
    edge, where the ramp, extended back, meets the level read at the edge."""
    time = field(table, "time", "start")
    cap = field(table, "v(cap)", "start")
    control = field(table, "v(rst)", "start")
    probe = field(table, "i(vcapb)", "start")
    photo = field(table, "iph", "start")[0]
    try:
        edge = measure.falling_edge(time, control, name="rst")
        mirrored = before(time, probe, edge)
        level = float(np.interp(edge, time, cap))
        inside = (time >= edge + RAMP_FIT[0]) & (time <= edge + RAMP_FIT[1])
    except measure.DataError as error:
        raise BenchError(f"start: {error}") from None
    check_carried("start", mirrored, photo)
    if np.count_nonzero(inside) < 10 or time[-1] < edge + RAMP_FIT[1]:
        raise BenchError("start: too few points on the ramp")
    rate, offset = np.polyfit(time[inside] - edge, cap[inside], 1)
    low, high = RAMP_CAPACITANCE
    if not low * rate <= mirrored <= high * rate:
        raise measure.NoFigure("start: cap does not ramp with the mirrored current after rst falls")
    return {"current": photo, "mirrored": mirrored, "level": level, "delay": (level - offset) / rate}


def end_edge(table, residue=0.01):
    """Mirrored current and the charge that still reaches cap after the sel
    input edge, with cap held at its final level."""
    time = field(table, "time", "end")
    held = field(table, "i(vend)", "end")
    control = field(table, "v(sel)", "end")
    photo = field(table, "iph", "end")[0]
    try:
        edge = measure.falling_edge(time, control, name="sel")
        mirrored = before(time, held, edge)
        charge = measure.integral(time, held, edge, float(time[-1]))
    except measure.DataError as error:
        raise BenchError(f"end: {error}") from None
    check_carried("end", mirrored, photo)
    if abs(held[-1]) > residue * abs(mirrored):
        raise measure.NoFigure(f"end: {held[-1]:.3g} A still reaches cap after sel falls")
    return {"current": photo, "mirrored": mirrored, "charge": charge}


def switch_terms(starts, ends):
    """Delay of each switch and the charge it leaves on cap, from two
    photocurrents. Charge after the sel edge is N I d_sel + q_sel, and the
    charge the ramp misses after the rst edge is N I d_rst - q_rst."""
    if len(starts) != 2 or len(ends) != 2:
        raise BenchError("switch terms need exactly two photocurrents per edge")
    start_mirrored = [item["mirrored"] for item in starts]
    end_mirrored = [item["mirrored"] for item in ends]
    if np.isclose(*start_mirrored, rtol=0.05) or np.isclose(*end_mirrored, rtol=0.05):
        raise BenchError("switch terms need two distinct photocurrents")
    start_delay, start_charge = np.polyfit(start_mirrored, [item["mirrored"] * item["delay"] for item in starts], 1)
    end_delay, end_charge = np.polyfit(end_mirrored, [item["charge"] for item in ends], 1)
    reset_ohm = float(np.mean([item["level"] / item["mirrored"] for item in starts]))
    return {"start_delay_s": float(start_delay), "end_delay_s": float(end_delay),
            "switch_charge_c": float(end_charge - start_charge), "reset_ohm": reset_ohm}


def noise_spectra(operating, mirror, buffer, current, temp_c):
    """One-sided densities of the mirrored current (A^2/Hz, through the
    1 V/uA probe) and of the follower output (V^2/Hz). The gn hold must
    carry next to nothing, or the operating point is not the loop's own."""
    check_carried("noise", field(operating, "i(vcap)", "noise op")[0], current)
    check_detector("noise", field(operating, "v(det)", "noise op"))
    if abs(field(operating, "hold", "noise op")[0]) > HOLD_RESIDUE * current:
        raise measure.NoFigure("noise: the gn hold carries current, so the loop is held off its own point")
    if not math.isclose(field(operating, "temp_c", "noise op")[0], temp_c):
        raise BenchError("noise record is for another temperature")
    frequency = field(mirror, "frequency", "noise")
    if not np.array_equal(frequency, field(buffer, "frequency", "noise")):
        raise BenchError("noise records differ in frequency")
    return (tuple(frequency), tuple((field(mirror, "onoise_spectrum", "noise") / 1e6) ** 2),
            tuple(field(buffer, "onoise_spectrum", "noise") ** 2))


def frame_figure(path, within):
    """Transimpedance of the frame record as the frame bench reads it, and
    the record's own control timing. The frame ends at the sequencer's
    sample strobe, and the loop must still run there."""
    table = measure.read_table(str(path))
    frames = measure.strobed_frames(table, str(path))
    if len(frames) != 1:
        raise BenchError(f"{path}: {len(frames)} frames, expected one")
    window = measure.frame_window(frames[0], within, str(path))
    check_detector("frame end", field(frames[0], "v(det)", "frame")[-20:])
    window["window_s"] = window["sample"] - window["start"]
    window["hold_s"] = window["end"] - window["sample"]
    return window["step"] / window["iph"], window


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.common = {"HEADER": header, "NETLIST": netlist}

    def text(self, template, values):
        return fill((DECKS / template).read_text(), {**self.common, **values})

    def deck(self, name, template, values):
        run_deck(self.folder, name, self.text(template, values))

    def table(self, name):
        return record(self.folder, name)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run under signoff)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name}: no such file {os.environ[name]}")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_TEMP is not a number") from None
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], temp


def loop_nodeset(point):
    detector, gate, mirror_gate = point
    return f"v(det)={tag(detector)} v(gn)={tag(gate)} v(gp)={tag(mirror_gate)}"


def core_runs(run, common, frame_current, edge_currents):
    """Closed-loop sweeps first, then the gn-held runs, one deck for each
    photocurrent so that each starts from the point the sweep found."""
    run.deck("core_sweeps", "core.sp", {
        **common, "OPTIONS": SWEEP_OPTIONS, "LOOP_NODESET": "v(gp)={vdd-0.5} v(det)=0",
        "CONTROL": run.text("core_sweeps.ctl", {
            "BIAS_SWEEP": sweep(*BIAS_SWEEP), "MIRROR_SWEEP": sweep(*MIRROR_SWEEP),
            "MIRROR_LEVELS": " ".join(tag(level) for level in MIRROR_LEVELS),
            "TRIM_CODES": " ".join(str(code) for code in TRIM_CODES)})})
    points = closed_loop(run.table("bias.dat"), sorted({*INPUT_CURRENTS, frame_current, *edge_currents}))
    columns = [mirror_column(run.table(f"mirror_{tag(level)}.dat"), MIRROR_CURRENTS, level)
               for level in MIRROR_LEVELS]
    trim = trim_table([run.table(f"bias_code{code}.dat") for code in TRIM_CODES], TRIM_CODES, INPUT_CURRENTS)

    held = {**common, "OPTIONS": HELD_OPTIONS}
    for current in INPUT_CURRENTS:
        detector, gate, _ = points[current]
        control = run.text("core_point.ctl", {
            "CURRENT": tag(current), "GN": tag(gate), "DET": tag(detector),
            "CURRENT_SWEEP": sweep(current * (1 - CURRENT_STEP), current * (1 + CURRENT_STEP),
                                   current * CURRENT_STEP / SWEEP_POINTS),
            "GATE_SWEEP": sweep(gate - GATE_STEP, gate + GATE_STEP, GATE_STEP / SWEEP_POINTS)})
        run.deck(f"core_{tag(current)}", "core.sp",
                 {**held, "LOOP_NODESET": loop_nodeset(points[current]), "CONTROL": control})
    run.deck("core_node", "core.sp", {
        **held, "LOOP_NODESET": loop_nodeset(points[frame_current]), "CONTROL": run.text("core_node.ctl", {
            "FRAME_CURRENT": tag(frame_current), "GN": tag(points[frame_current][1]),
            "AC_LEVELS": " ".join(tag(level) for level in AC_LEVELS), "AC_FREQUENCY": tag(AC_FREQUENCY)})})

    gains = [loop_gains(run.table(f"gain_{tag(value)}.dat"), run.table(f"free_{tag(value)}.dat"),
                        run.table(f"held_{tag(value)}.dat"), value) for value in INPUT_CURRENTS]
    mirror = model.Mirror(tuple(MIRROR_CURRENTS), tuple(MIRROR_LEVELS),
                          tuple(tuple(float(column[row]) for column in columns) for row in range(len(MIRROR_CURRENTS))))
    loop = model.Input(tuple(INPUT_CURRENTS), tuple(points[current][0] for current in INPUT_CURRENTS),
                       tuple(item[0] for item in gains), tuple(item[2] for item in gains),
                       tuple(item[1] for item in gains))
    node = model.Node(*node_capacitance([run.table(f"cap_{tag(value)}.dat") for value in AC_LEVELS]))
    return mirror, loop, node, points, trim


def edge_runs(run, common, loads, points, currents, final):
    """Each switch edge at two photocurrents, the rst edge with cap free and
    the sel edge with cap held at the final level of the frame's ramp."""
    falling = f"PWL(0 {{vdd_logic}} {tag(EDGE_TIME)} {{vdd_logic}} {tag(EDGE_TIME + 1e-9)} 0)"
    edges = {**common, "RST_WIRE": tag(loads.get("rst_h", 0.0)), "SEL_WIRE": tag(loads.get("sel_h", 0.0)),
             "EDGE_STEP": tag(EDGE_STEP), "EDGE_STOP": tag(EDGE_STOP)}
    starts, ends = [], []
    for current in currents:
        values = {**edges, "CURRENT": tag(current), "GN": tag(points[current][1])}
        run.deck(f"start_{tag(current)}", "edges.sp", {
            **values, "RST_SOURCE": falling, "SEL_SOURCE": "{vdd_logic}", "CAP_HOLD": "* cap free",
            "RECORD": "start", "RECORD_VECTORS": "v(cap) v(rst) i(vcapb)"})
        run.deck(f"end_{tag(current)}", "edges.sp", {
            **values, "RST_SOURCE": "0", "SEL_SOURCE": falling, "CAP_HOLD": f"Vend cap 0 {tag(final)}",
            "RECORD": "end", "RECORD_VECTORS": "i(vend) v(sel)"})
        starts.append(start_edge(run.table(f"start_{tag(current)}.dat")))
        ends.append(end_edge(run.table(f"end_{tag(current)}.dat")))
    return switch_terms(starts, ends)


def measure_blocks(run, frame, loads):
    current = frame["current"]
    edge_currents = [current * scale for scale in EDGE_SCALES]
    common = {"CAP_WIRE": tag(loads.get("cap", 0.0)), "LINE_LOAD": tag(frame["line"]),
              "FRAME_CURRENT": tag(current), "HOLD_LEVEL": tag(HOLD_LEVEL)}
    mirror, loop, node, points, trim = core_runs(run, common, current, edge_currents)

    run.deck("buffer", "buffer.sp", {**common, "LEVEL_SWEEP": sweep(*LEVEL_SWEEP)})
    coefficients, span, residual = follower_fit(run.table("buffer.dat"))
    follower = model.Follower(coefficients, span)

    # the sel edge holds cap where the window without switch terms ends
    ideal = model.Window(frame["window_s"], frame["hold_s"], 0.0, 0.0, 0.0, 0.0)
    silent = model.Noise(0.0, 0.0, (1.0, 2.0), (0.0, 0.0), (0.0, 0.0))
    final = model.swing(model.Parameters("", 0.0, ideal, mirror, node, follower, loop, silent, trim), current)[1]
    window = model.Window(frame["window_s"], frame["hold_s"],
                          **edge_runs(run, common, loads, points, edge_currents, final))

    run.deck("noise", "noise.sp", {
        **common, "NOISE_TEMP": tag(NOISE_TEMP), "NOISE_CURRENT": tag(NOISE_CURRENT),
        "NOISE_SWEEP": sweep(*NOISE_SWEEP), "NOISE_LEVEL": tag(NOISE_LEVEL), "NOISE_POINTS": NOISE_BAND[2],
        "NOISE_START": tag(NOISE_BAND[0]), "NOISE_STOP": tag(NOISE_BAND[1])})
    frequency, mirror_density, buffer_density = noise_spectra(
        run.table("noise_op.dat"), run.table("noise_mirror.dat"), run.table("noise_buffer.dat"),
        NOISE_CURRENT, NOISE_TEMP)
    noise = model.Noise(NOISE_TEMP, NOISE_CURRENT, frequency, mirror_density, buffer_density)
    return window, mirror, node, follower, loop, noise, trim, residual


def figures(params, frame_z, frame_window, residual):
    current = frame_window["iph"]
    model_z = model.transimpedance(params, current)
    error = (model_z - frame_z) / frame_z * 100
    start, end, ratio = model.swing(params, current)
    terms, kept = model.noise_budget(params)
    rows = [
        ("transimpedance_error_pct", abs(error)),
        ("transimpedance_signed_error_pct", error),
        ("model_transimpedance_mohm", model_z / 1e6),
        ("frame_transimpedance_mohm", frame_z / 1e6),
        ("design_transimpedance_mohm", model.small_signal_transimpedance(params, current) / 1e6),
        ("mirror_ratio", ratio),
        ("integration_us", model.integration_time(params) * 1e6),
        ("start_delay_ns", params.window.start_delay_s * 1e9),
        ("end_delay_ns", params.window.end_delay_s * 1e9),
        ("switch_charge_fc", params.window.switch_charge_c * 1e15),
        ("reset_level_mv", start * 1e3),
        ("cap_swing_v", end - start),
        ("buffer_gain", model.follower_gain(params, (start + end) / 2)),
        ("buffer_fit_residual_mv", residual * 1e3),
        ("cint_pf", params.node.cint_f * 1e12),
        ("cpar_ff", params.node.cpar_f * 1e15),
        ("loop_gain_10na", model.loop_gain(params, 10e-9)),
        ("return_ratio_10na", model.return_ratio(params, 10e-9)),
        ("input_resistance_10na_kohm", model.input_resistance(params, 10e-9) / 1e3),
        ("detector_bias_10na_mv", model.bias(params, 10e-9) * 1e3),
        ("offset_voltage_10na_mv", model.offset_voltage(params, 10e-9) * 1e3),
        ("efficiency_10na_pct", model.efficiency(params, 10e-9, 20e6) * 100),
        ("inl_pct", model.nonlinearity(params, np.linspace(5e-9, 220e-9, 44))),
    ]
    rows += [(f"noise_{name}_e", value) for name, value, _ in terms]
    rows.append(("read_noise_two_sample_e", kept))

    # trim at the corner's own temperature and supply
    code = model.null_code(params)
    rows += [
        ("model_trim_code", code),
        ("model_trim_ratio", model.code_gain(code)),
        ("model_trim_lsb_50na_mv", model.trim_step(params, 50e-9) * 1e3),
        ("model_untrimmed_bias_50na_mv", model.bias(params, 50e-9) * 1e3),
        ("model_trimmed_bias_5na_mv", model.bias(params, 5e-9, code=code) * 1e3),
        ("model_trimmed_bias_50na_mv", model.bias(params, 50e-9, code=code) * 1e3),
        ("model_trimmed_bias_200na_mv", model.bias(params, 200e-9, code=code) * 1e3),
        ("model_efficiency_10na_1meg_pct", model.operating_point(params, 10e-9, 1e6)[0] * 100),
        ("model_trimmed_efficiency_10na_1meg_pct", model.operating_point(params, 10e-9, 1e6, code=code)[0] * 100),
    ]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: parameters from block runs, checked on the frame")
    parser.add_argument("--frame-deck", type=Path, default=FRAME_DECK,
                        help="whole-channel frame deck, whose $ROOT includes are resolved")
    parser.add_argument("--within", type=float, default=CARRIED_WITHIN,
                        help="relative window of the mirrored current at the fall of rst")
    args = parser.parse_args(argv)
    try:
        folder, corner, temp = environment()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        if not args.frame_deck.is_file():
            raise BenchError(f"{args.frame_deck}: no such frame deck")
        text = args.frame_deck.read_text()
        settings = frame_settings(text)
        loads = wire_loads(CHANNEL.read_text())
        run = Run(folder, header, netlist)

        # The frame runs first only because its control timing, the stimulus
        # and not the circuit, sets the model's window.
        run_deck(folder, "frame", frame_deck(text, header, netlist))
        frame_z, frame_window = frame_figure(folder / "frame.dat", args.within)
        if not math.isclose(frame_window["iph"], settings["current"], rel_tol=1e-9):
            raise BenchError("frame record's photocurrent differs from its deck")
        settings.update(window_s=frame_window["window_s"], hold_s=frame_window["hold_s"])

        parts = measure_blocks(run, settings, loads)
        params = model.check(model.Parameters(corner, temp, *parts[:7]))
        (folder / PARAMETER_FILE).write_text(model.to_json(params) + "\n")
        rows = figures(params, frame_z, frame_window, parts[7])
    except (BenchError, model.ModelError, measure.DataError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        if not math.isfinite(value):
            print(f"model_bench: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    print(f"note: model figures from block runs at {corner}; frame on the extracted core; "
          f"noise at {tag(NOISE_CURRENT)} A and {tag(NOISE_TEMP)} C is an estimate from .noise; "
          f"model_trim_code nulls the bias at {tag(model.TRIM_CURRENT)} A at the corner's own temperature "
          f"({temp:g} C) and supply, where the test trims at 27 C and 3.3 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
