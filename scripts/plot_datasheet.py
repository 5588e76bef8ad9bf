#!/usr/bin/env python3
# ==========================================================================
# plot_datasheet.py : datasheet plots from the datasheet bench records
# ==========================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import DataError, NoFigure  # noqa: E402

CORNERS = ("typical", "slow", "fast")
INL_LIMIT_PCT = 0.5
GENERATOR = "scripts/plot_datasheet.py"
TRIM_CODES = 32
RESET_CODE = 16


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

def corner_folder(run, bench, corner):
    """Folder of one bench's run at one corner, as signoff sim lays it out
    under its --out folder."""
    folder = Path(run) / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder}: no run of {bench} at {corner}")
    return folder


def core_source(folder):
    """Whether a run simulated the extracted core or its schematic, from the
    cells that signoff wrote for it."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DataError(f"{path}: no cells file, so the core's source is unknown")
    titles = [line.strip() for line in path.read_text(errors="replace").splitlines()
              if line.startswith("* cmi_core")]
    if titles == ["* cmi_core, extracted by Magic"]:
        return "extracted core"
    if titles == ["* cmi_core"]:
        return "schematic"
    raise DataError(f"{path}: cannot tell the core's source from {titles!r}")


def one_source(folders):
    sources = {core_source(folder) for folder in folders}
    if len(sources) != 1:
        raise DataError(f"the runs mix sources: {', '.join(sorted(sources))}")
    return sources.pop()


def full_well_series(folder):
    """Output step and charge of each frame record in a folder, sorted by
    current, with the end-point INL from the lowest current up to each
    current. Frames whose loop does not carry the photocurrent at the fall
    of rst are left out and listed."""
    paths = sorted(Path(folder).glob("full_well_*na.dat"))
    if len(paths) < 3:
        raise DataError(f"{folder}: {len(paths)} full-well records, at least three are needed")
    frames, left_out = [], []
    for path in paths:
        try:
            frames.append(measure.read_frame(str(path), within=0.1))
        except NoFigure as error:
            left_out.append(f"{path.name}: {error}")
    if len(frames) < 3:
        raise DataError(f"{folder}: only {len(frames)} frames carry their current")
    frames.sort(key=lambda frame: frame["iph"])
    current = np.array([frame["iph"] for frame in frames])
    step = np.array([frame["step"] for frame in frames])
    charge = np.array([frame["charge"] for frame in frames])
    inl = np.full(current.size, np.nan)
    for top in range(2, current.size):
        inl[top] = measure.endpoint_inl(current[:top + 1], step[:top + 1])
    return {"current": current, "step": step, "charge": charge, "inl": inl, "left_out": left_out}


def bias_series(path):
    """Detector bias against photocurrent from a sweep record. The sweep
    must carry the detector current at every point."""
    table = measure.read_table(str(path))
    current = measure.column(table, "i-sweep", str(path))
    bias = measure.column(table, "vdet", str(path))
    mirror = measure.column(table, "imirror", str(path))
    if np.any(current <= 0):
        raise DataError(f"{path}: sweep current is not positive")
    ratio = mirror / current
    if np.any(np.abs(ratio - 1) > 0.1):
        worst = ratio[np.argmax(np.abs(ratio - 1))]
        raise DataError(f"{path}: the loop does not carry the detector current (mirror ratio {worst:.3g})")
    return {"current": current, "bias": bias}


def trim_series(path):
    """Detector bias against trim code from a sweep of every code. The loop
    must carry the detector current at every code."""
    table = measure.read_table(str(path))
    code = measure.column(table, "v-sweep", str(path))
    bias = measure.column(table, "vdet", str(path))
    mirror = measure.column(table, "imirror", str(path))
    current = measure.column(table, "iph", str(path))
    if not np.array_equal(code, np.arange(TRIM_CODES)):
        raise DataError(f"{path}: the sweep does not hold every code from 0 to {TRIM_CODES - 1} once, in order")
    if current[0] <= 0 or np.ptp(current) != 0:
        raise DataError(f"{path}: detector current is not one positive value")
    ratio = mirror / current
    if np.any(np.abs(ratio - 1) > 0.1):
        worst = ratio[np.argmax(np.abs(ratio - 1))]
        raise DataError(f"{path}: the loop does not carry the detector current (mirror ratio {worst:.3g})")
    step = (bias[-1] - bias[0]) / (TRIM_CODES - 1)
    return {"code": code.astype(int), "bias": bias, "current": float(current[0]), "step": step}


def wake_series(path, until):
    """Controls, mirrored current and det from the start of a wake record
    to a given time."""
    table = measure.read_table(str(path))
    names = ("time", "v(pd)", "v(pre)", "v(rst)", "imirror", "vdet")
    time, powerdown, preset, reset, mirror, det = (measure.column(table, name, str(path)) for name in names)
    if not time[0] < until <= time[-1]:
        raise DataError(f"{path}: {until:g} s is not inside the record")
    inside = time <= until
    return {"time": time[inside], "pd": powerdown[inside], "pre": preset[inside], "rst": reset[inside],
            "mirror": mirror[inside], "det": det[inside]}


# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR})


def plot_full_well(series, run, source, path):
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner, data in series.items():
        label = corner if not data["left_out"] else f"{corner} ({len(data['left_out'])} frames left out)"
        upper.plot(data["current"] * 1e9, data["step"], marker="o", label=label)
        lower.plot(data["current"][2:] * 1e9, data["inl"][2:], marker="o", label=corner)
    lower.axhline(INL_LIMIT_PCT, color="black", linestyle="--", linewidth=0.8, label="0.5 % limit")
    upper.set_ylabel("output step (V)")
    lower.set_ylabel("end-point INL up to I (% FS)")
    lower.set_xlabel("photocurrent I (nA)")
    upper.legend(fontsize=8)
    lower.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.grid(alpha=0.3)
    lower.set_yscale("log")
    upper.set_title(f"Full-well frames, 8 us integration, {source}\n{run}", fontsize=10)
    save(figure, path)
    plt.close(figure)


def plot_bias(series, run, source, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, data in series.items():
        axes.plot(data["current"] * 1e9, data["bias"] * 1e3, marker=".", label=corner)
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("detector bias (mV)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(f"Detector bias in reset, 20 MOhm shunt, {source}\n{run}", fontsize=10)
    save(figure, path)
    plt.close(figure)


def plot_wake(data, corner, run, source, path):
    import matplotlib.pyplot as plt

    figure, (controls, mirror, det) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    time = data["time"] * 1e6
    for name, offset in (("pd", 3.0), ("pre", 1.5), ("rst", 0.0)):
        controls.plot(time, data[name] + offset, label=name)
    controls.set_yticks([])
    controls.set_ylabel("controls")
    controls.legend(fontsize=8, loc="right")
    # The pd edge drives a spike of over 100 uA through cap_b at typical,
    # so the current axis is scaled to the settled current.
    mirror.plot(time, data["mirror"] * 1e9)
    mirror.set_ylim(0, 1.5 * data["mirror"][-1] * 1e9)
    mirror.set_ylabel("mirrored current (nA)")
    det.plot(time, data["det"] * 1e3)
    det.set_ylabel("det (mV)")
    det.set_xlabel("time (us)")
    for axes in (controls, mirror, det):
        axes.grid(alpha=0.3)
    controls.set_title(f"Wake at 100 nA, {corner} corner, {source}\n{run}", fontsize=10)
    save(figure, path)
    plt.close(figure)


def plot_trim(series, run, source, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, data in series.items():
        label = f"{corner}, {data['step'] * 1e3:.3f} mV per code"
        axes.plot(data["code"], data["bias"] * 1e3, marker=".", label=label)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.axvline(RESET_CODE, color="black", linestyle="--", linewidth=0.8, label=f"reset code {RESET_CODE}")
    axes.set_xlim(-0.5, TRIM_CODES - 0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("detector bias (mV)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    current = next(iter(series.values()))["current"]
    axes.set_title(f"Detector bias against trim code, {current * 1e9:g} nA in reset, 20 MOhm shunt, {source}\n{run}",
                   fontsize=10)
    save(figure, path)
    plt.close(figure)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the datasheet runs")
    parser.add_argument("run", help="output folder of the datasheet runs")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--name", default="make datasheet", help="name of the run, for the titles")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--wake-corner", default="typical")
    parser.add_argument("--wake-until", type=float, default=100e-6, help="end of the wake plot, seconds")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")

    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        folders = {bench: {corner: corner_folder(args.run, bench, corner) for corner in corners}
                   for bench in ("full_well", "bias_sweep", "trim_sweep")}
        folders["integration_start"] = {args.wake_corner: corner_folder(args.run, "integration_start",
                                                                        args.wake_corner)}
        source = one_source(folder for bench in folders.values() for folder in bench.values())
        full_well = {corner: full_well_series(folder) for corner, folder in folders["full_well"].items()}
        bias = {corner: bias_series(folder / "bias_sweep.dat") for corner, folder in folders["bias_sweep"].items()}
        trim = {corner: trim_series(folder / "trim_sweep.dat") for corner, folder in folders["trim_sweep"].items()}
        if len({data["current"] for data in trim.values()}) != 1:
            raise DataError("the trim sweeps of the corners are at different currents")
        wake = wake_series(folders["integration_start"][args.wake_corner] / "integration_start_100na.dat",
                           args.wake_until)
    except DataError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    for corner, data in full_well.items():
        for note in data["left_out"]:
            print(f"plot_datasheet.py: {corner}: left out {note}", file=sys.stderr)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_full_well(full_well, args.name, source, out / "datasheet_full_well.png")
    plot_bias(bias, args.name, source, out / "datasheet_bias.png")
    plot_wake(wake, args.wake_corner, args.name, source, out / "datasheet_wake.png")
    plot_trim(trim, args.name, source, out / "datasheet_trim.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
