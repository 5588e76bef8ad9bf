#!/usr/bin/env python3
# ==============================================================================
# gmid.py : gm/ID tables swept from the kit's MOS models
# ==============================================================================

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Devices and sweep ranges
# ------------------------------------------------------------------------------

DEVICES = {
    "sg13_hv_nmos": {"library": "cornerMOShv.lib", "polarity": 1, "lengths": (0.45, 1, 2, 4, 10),
                     "vgs_max": 3.3, "vgs_step": 0.01, "vds": 1.0},
    "sg13_hv_pmos": {"library": "cornerMOShv.lib", "polarity": -1, "lengths": (0.45, 1, 2, 4, 10),
                     "vgs_max": 3.3, "vgs_step": 0.01, "vds": 1.0},
    "sg13_lv_nmos": {"library": "cornerMOSlv.lib", "polarity": 1, "lengths": (0.13, 0.5, 1),
                     "vgs_max": 1.2, "vgs_step": 0.005, "vds": 0.6},
    "sg13_lv_pmos": {"library": "cornerMOSlv.lib", "polarity": -1, "lengths": (0.13, 0.5, 1),
                     "vgs_max": 1.2, "vgs_step": 0.005, "vds": 0.6},
}

WIDTH_UM = 10.0
COLUMNS = ("l_um", "vgs_v", "vds_v", "id_per_um", "gm_id", "gm_gds", "ft_hz", "ic")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
OP_VARIABLES = ("ids", "gm", "gds", "cgg")


# Points below this channel current are left out of the gm cross-check, because
# junction leakage and round-off dominate there.
CHECK_CURRENT_A = 1e-9
CHECK_TOLERANCE = 0.03


class GmidError(Exception):
    pass


# ------------------------------------------------------------------------------
# Numerics
# ------------------------------------------------------------------------------

def gm_over_id(vgs, drain_current):
    """d ln(Id) / d Vgs by second-order differences on the sweep grid."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(drain_current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise GmidError("vgs and drain current must be 1-D arrays of equal length")
    if vgs.size < 3:
        raise GmidError("gm/ID needs at least 3 sweep points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise GmidError("sweep contains non-finite values")
    if np.any(np.diff(vgs) <= 0):
        raise GmidError("vgs must increase strictly along the sweep")
    if np.any(current <= 0):
        raise GmidError("drain current must be positive along the sweep")
    return np.gradient(np.log(current), vgs, edge_order=2)


def weak_inversion_peak(gm_id):
    """Index of the largest gm/ID, the weak-inversion plateau."""
    gm_id = np.asarray(gm_id, dtype=float)
    if gm_id.size == 0 or not np.all(np.isfinite(gm_id)):
        raise GmidError("gm/ID curve is empty or non-finite")
    return int(np.argmax(gm_id))


def inversion_coefficient(gm_id, drain_current):
    """IC = Id / Ispec, with Ispec fixed where gm/ID has fallen to half its peak.

    The EKV interpolation gm/ID = (gm/ID)peak * 2 / (1 + sqrt(1 + 4 IC)) puts
    IC = 2 at half the peak, so Ispec is the current there. Below that point IC
    follows the current, above it the same Ispec is kept.
    """
    gm_id = np.asarray(gm_id, dtype=float)
    current = np.asarray(drain_current, dtype=float)
    peak = weak_inversion_peak(gm_id)
    half = gm_id[peak] / 2.0
    above = np.nonzero(gm_id[peak:] <= half)[0]
    if above.size == 0:
        raise GmidError("gm/ID never falls to half its peak; sweep does not reach moderate inversion")
    j = peak + int(above[0])
    fraction = (gm_id[j - 1] - half) / (gm_id[j - 1] - gm_id[j])
    log_current = math.log(current[j - 1]) + fraction * (math.log(current[j]) - math.log(current[j - 1]))
    specific_current = math.exp(log_current) / 2.0
    return current / specific_current


# ------------------------------------------------------------------------------
# Deck and ngspice run
# ------------------------------------------------------------------------------

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    ngspice_dir = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {"models": ngspice_dir / "models", "osdi": [ngspice_dir / "osdi" / name for name in OSDI_FILES]}
    for library in sorted({device["library"] for device in DEVICES.values()}):
        if not (paths["models"] / library).is_file():
            raise GmidError(f"kit file missing: {paths['models'] / library}")
    for osdi in paths["osdi"]:
        if not osdi.is_file():
            raise GmidError(f"kit file missing: {osdi}")
    return paths


def instance_name(device, index):
    return f"x{device}_{index}"


def op_vector(device, index, variable):
    return f"@n.{instance_name(device, index)}.n{device}[{variable}]"


def build_deck(paths, temp):
    lines = ["* gm/ID sweep of the SG13G2 MOS models", f".temp {temp:g}"]
    for library in sorted({device["library"] for device in DEVICES.values()}):
        lines.append(f".lib {paths['models'] / library} mos_tt")

    # Gate sources per voltage class, PMOS gates at -vgs
    lines += [
        "vghv ghv 0 0",
        "vglv glv 0 0",
        "eghv ghvn 0 ghv 0 -1",
        "eglv glvn 0 glv 0 -1",
    ]
    voltage_class = {}
    for name, device in DEVICES.items():
        tag = "hv" if device["library"] == "cornerMOShv.lib" else "lv"
        voltage_class[name] = tag
        sign = "n" if device["polarity"] > 0 else "p"
        drain = f"d{tag}{sign}"
        gate = f"g{tag}" if device["polarity"] > 0 else f"g{tag}n"
        lines.append(f"vd{tag}{sign} {drain} 0 {device['polarity'] * device['vds']:g}")
        for index, length in enumerate(device["lengths"]):
            lines.append(f"{instance_name(name, index)} {drain} {gate} 0 0 {name} "
                         f"w={WIDTH_UM:g}u l={length:g}u ng=1")

    vectors = {tag: [] for tag in ("hv", "lv")}
    for name, device in DEVICES.items():
        for index in range(len(device["lengths"])):
            vectors[voltage_class[name]] += [op_vector(name, index, v) for v in OP_VARIABLES]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    lines.append("save " + " ".join(vectors["hv"] + vectors["lv"]))
    for tag in ("hv", "lv"):
        device = next(d for n, d in DEVICES.items() if voltage_class[n] == tag)
        lines.append(f"dc vg{tag} 0 {device['vgs_max']:g} {device['vgs_step']:g}")
        lines.append(f"wrdata sweep_{tag}.txt " + " ".join(vectors[tag]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), voltage_class


def run_ngspice(deck, workdir, paths):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise GmidError("ngspice not found on PATH")
    init = ["set num_threads=1"] + [f"osdi '{osdi}'" for osdi in paths["osdi"]]
    (workdir / ".spiceinit").write_text("\n".join(init) + "\n")
    (workdir / "sweep.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(workdir))
    result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=workdir, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (workdir / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise GmidError(f"ngspice exited with code {result.returncode}: {last_error_line(log)}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "no such vector" in lowered:
            raise GmidError(f"ngspice reported: {line.strip()}")


def last_error_line(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or ["no output"])[-1]


def parse_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise GmidError(f"ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 4:
        raise GmidError(f"{path.name} holds too few rows")
    header = rows[0]
    if len(header) != len(names) + 1 or [h.lower() for h in header[1:]] != [n.lower() for n in names]:
        raise GmidError(f"{path.name} has an unexpected header")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise GmidError(f"{path.name} holds a value that is not a number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise GmidError(f"{path.name} has ragged rows")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path.name} holds non-finite values")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def device_rows(name, sweep, vectors):
    device = DEVICES[name]
    expected = int(round(device["vgs_max"] / device["vgs_step"])) + 1
    if sweep.size != expected or abs(sweep[-1] - device["vgs_max"]) > 1e-6:
        raise GmidError(f"{name}: sweep has {sweep.size} points, expected {expected}")
    vgs = sweep * device["polarity"]
    rows = []
    for index, length in enumerate(device["lengths"]):
        current, gm_op, gds, cgg = (np.abs(vectors[op_vector(name, index, v)]) for v in OP_VARIABLES)
        gm_id = gm_over_id(sweep, current)
        gm = gm_id * current

        # Guard against a misread column: the derivative must match the model's own gm.
        strong = current > CHECK_CURRENT_A
        if not np.any(strong):
            raise GmidError(f"{name} L={length:g}u never conducts more than {CHECK_CURRENT_A:g} A")
        error = np.max(np.abs(gm[strong] / gm_op[strong] - 1.0))
        if error > CHECK_TOLERANCE:
            raise GmidError(f"{name} L={length:g}u: numerical gm differs from the model's by {100 * error:.1f} %")
        if np.any(gds <= 0) or np.any(cgg <= 0):
            raise GmidError(f"{name} L={length:g}u: non-positive gds or cgg in ngspice output")

        # Inversion level, and fT from the model's total Cgg
        ic = inversion_coefficient(gm_id, current)
        for k in range(sweep.size):
            rows.append((length, vgs[k], device["polarity"] * device["vds"], current[k] / WIDTH_UM,
                         gm_id[k], gm[k] / gds[k], gm[k] / (2 * math.pi * cgg[k]), ic[k]))
    return rows


def write_atomic(path, writer):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    os.close(handle)
    try:
        writer(Path(temporary))
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def write_table(path, rows):
    def writer(temporary):
        with open(temporary, "w", newline="") as stream:
            output = csv.writer(stream)
            output.writerow(COLUMNS)
            for row in rows:
                output.writerow([f"{value:.6g}" for value in row])
    write_atomic(path, writer)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table missing: {path}")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(column.strip() for column in rows[0]) != COLUMNS:
        raise GmidError(f"{path}: header is not {','.join(COLUMNS)}")
    body = [row for row in rows[1:] if row]
    if any(len(row) != len(COLUMNS) for row in body):
        raise GmidError(f"{path}: garbled table (row of the wrong length)")
    try:
        data = np.array([[float(value) for value in row] for row in body])
    except ValueError:
        raise GmidError(f"{path}: garbled row (not a number)") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(COLUMNS):
        raise GmidError(f"{path}: garbled table (wrong row length or too few rows)")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: garbled table (non-finite value)")
    table = {}
    for length in np.unique(data[:, 0]):
        block = data[data[:, 0] == length]
        if block.shape[0] < 3 or np.any(np.diff(np.abs(block[:, 1])) <= 0):
            raise GmidError(f"{path}: garbled sweep at L={length:g}u")
        if np.any(block[:, 3] <= 0) or np.any(block[:, 6] <= 0):
            raise GmidError(f"{path}: non-positive current or fT at L={length:g}u")
        table[float(length)] = {column: block[:, i] for i, column in enumerate(COLUMNS)}
    return table


# ------------------------------------------------------------------------------
# Look-up
# ------------------------------------------------------------------------------

def point_at(curve, target):
    """Values on the branch above the weak-inversion peak where gm/ID equals target."""
    gm_id = curve["gm_id"]
    peak = weak_inversion_peak(gm_id)
    if target > gm_id[peak]:
        raise GmidError(f"gm/ID {target:g} is above the peak {gm_id[peak]:.3g} /V")
    below = np.nonzero(gm_id[peak:] <= target)[0]
    if below.size == 0:
        raise GmidError(f"gm/ID {target:g} is below the sweep's lowest {gm_id[peak:].min():.3g} /V")
    j = peak + int(below[0])
    if j == peak:
        return {column: float(curve[column][j]) for column in ("vgs_v", "id_per_um", "gm_gds", "ft_hz", "ic")}
    fraction = (gm_id[j - 1] - target) / (gm_id[j - 1] - gm_id[j])
    result = {}
    for column in ("vgs_v", "gm_gds"):
        result[column] = float(curve[column][j - 1] + fraction * (curve[column][j] - curve[column][j - 1]))
    for column in ("id_per_um", "ft_hz", "ic"):
        low, high = curve[column][j - 1], curve[column][j]
        if low > 0 and high > 0:
            result[column] = float(math.exp(math.log(low) + fraction * (math.log(high) - math.log(low))))
        else:
            result[column] = float(low + fraction * (high - low))
    return result


def lookup(table, length, target):
    if target <= 0:
        raise GmidError("gm/ID must be positive")
    lengths = sorted(table)
    for known in lengths:
        if abs(known - length) <= 1e-9 * max(1.0, known):
            return point_at(table[known], target)
    if length < lengths[0] or length > lengths[-1]:
        raise GmidError(f"L={length:g}u lies outside the table ({lengths[0]:g} to {lengths[-1]:g} um)")

    # Between two swept lengths, interpolate each figure in log L.
    upper = next(i for i, known in enumerate(lengths) if known > length)
    short, long = lengths[upper - 1], lengths[upper]
    a, b = point_at(table[short], target), point_at(table[long], target)
    weight = math.log(length / short) / math.log(long / short)
    result = {}
    for column in a:
        if column in ("id_per_um", "ft_hz", "ic") and a[column] > 0 and b[column] > 0:
            result[column] = math.exp((1 - weight) * math.log(a[column]) + weight * math.log(b[column]))
        else:
            result[column] = (1 - weight) * a[column] + weight * b[column]
    return result


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def command_sweep(arguments):
    paths = kit_paths()
    deck, voltage_class = build_deck(paths, arguments.temp)
    output = Path(arguments.out)
    with tempfile.TemporaryDirectory(prefix="gmid.") as folder:
        workdir = Path(folder)
        run_ngspice(deck, workdir, paths)
        tables = {}
        for tag in ("hv", "lv"):
            names = [n for n in DEVICES if voltage_class[n] == tag]
            vectors = [op_vector(n, i, v) for n in names for i in range(len(DEVICES[n]["lengths"])) for v in OP_VARIABLES]
            sweep, columns = parse_wrdata(workdir / f"sweep_{tag}.txt", vectors)
            for name in names:
                tables[name] = device_rows(name, sweep, columns)
    for name, rows in tables.items():
        write_table(output / f"{name.removeprefix('sg13_')}.csv", rows)
        print(f"wrote {output / (name.removeprefix('sg13_') + '.csv')} ({len(rows)} rows)")


def table_path(directory, device):
    name = device if device.startswith("sg13_") else f"sg13_{device}"
    if name not in DEVICES:
        raise GmidError(f"unknown device {device} (known: {', '.join(DEVICES)})")
    return Path(directory) / f"{name.removeprefix('sg13_')}.csv"


def command_lookup(arguments):
    table = read_table(table_path(arguments.table, arguments.device))
    result = lookup(table, arguments.l, arguments.gm_id)
    print(f"vgs_v     = {result['vgs_v']:.4f}")
    print(f"id_per_um = {result['id_per_um']:.4e}")
    print(f"gm_gds    = {result['gm_gds']:.4g}")
    print(f"ft_hz     = {result['ft_hz']:.4e}")
    print(f"ic        = {result['ic']:.3g}")


def command_plot(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    devices = [name for name in DEVICES if table_path(arguments.table, name).is_file()]
    for required in ("sg13_hv_nmos", "sg13_hv_pmos"):
        if required not in devices:
            raise GmidError(f"table missing: {table_path(arguments.table, required)}")
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharey=True)
    for axis, name in zip(axes.flat, DEVICES):
        axis.set_title(name, fontsize=9)
        axis.set_xscale("log")
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
        if name not in devices:
            axis.text(0.5, 0.5, "no table", ha="center", transform=axis.transAxes)
            continue
        for length, curve in sorted(read_table(table_path(arguments.table, name)).items()):
            keep = curve["id_per_um"] > 1e-13
            axis.plot(curve["id_per_um"][keep], curve["gm_id"][keep], linewidth=1, label=f"L={length:g}u")
        axis.legend(fontsize=7)
    for axis in axes[1]:
        axis.set_xlabel("|ID| / W (A/um)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("gm/ID (1/V)", fontsize=8)
    figure.tight_layout()
    write_atomic(Path(arguments.out), lambda temporary: figure.savefig(temporary, dpi=80, format="png"))
    plt.close(figure)
    print(f"wrote {arguments.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SG13G2 MOS models")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="sweep the models and write DEVICE.csv tables")
    sweep.add_argument("--out", required=True)
    sweep.add_argument("--temp", type=float, default=27.0)
    sweep.set_defaults(run=command_sweep)

    look = commands.add_parser("lookup", help="interpolate one point of a table")
    look.add_argument("device")
    look.add_argument("--l", type=float, required=True, help="channel length in um")
    look.add_argument("--gm-id", type=float, required=True, help="gm/ID in 1/V")
    look.add_argument("--table", default="build/gmid")
    look.set_defaults(run=command_lookup)

    plot = commands.add_parser("plot", help="plot gm/ID against current density")
    plot.add_argument("--table", default="build/gmid")
    plot.add_argument("--out", default="doc/gmid.png")
    plot.set_defaults(run=command_plot)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    except subprocess.TimeoutExpired:
        print("gmid: error: ngspice did not finish within 600 s", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
