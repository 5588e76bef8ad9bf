#!/usr/bin/env python3
# ==========================================================================
# measure.py : figures from ngspice bench data files
# ==========================================================================
import argparse
import math
import os
import sys

import numpy as np

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


class DataError(Exception):
    pass


# --------------------------------------------------------------------------
# Data files
# --------------------------------------------------------------------------

def run_path(path):
    """A bench's data file, relative to its run folder under signoff."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, by vector name."""
    path = run_path(path)
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such data file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise DataError(f"{path}: first line is not a header of vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: unparsed line {' '.join(fields)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite value in data")
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(table, name, path=""):
    if name not in table:
        raise DataError(f"{path}: no column {name!r} (have {', '.join(table)})")
    return table[name]


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def endpoint_inl(current, output):
    """Largest deviation from the line through the lowest and highest
    current points, in percent of the output at the highest current."""
    current = np.asarray(current, dtype=float)
    output = np.asarray(output, dtype=float)
    if current.size < 3 or current.size != output.size:
        raise DataError("linearity needs at least three points of current and output")
    if np.unique(current).size != current.size:
        raise DataError("linearity currents repeat")
    order = np.argsort(current)
    current, output = current[order], output[order]
    full_scale = output[-1]
    if full_scale == 0:
        raise DataError("output at the highest current is zero")
    slope = (output[-1] - output[0]) / (current[-1] - current[0])
    line = output[0] + slope * (current - current[0])
    return float(np.max(np.abs(output - line)) / abs(full_scale) * 100.0)


def settle_time(time, signal, start, tol=0.01, final=None):
    """Time from start until the signal stays within tol (relative) of its
    final value, which is its last sample unless given."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise DataError("settling needs matching time and signal vectors")
    if np.any(np.diff(time) < 0):
        raise DataError("time is not monotonic")
    if not time[0] <= start < time[-1]:
        raise DataError(f"start {start:g} s lies outside the record")
    if final is None:
        final = signal[-1]
    band = tol * abs(final)
    if band == 0:
        raise DataError("final value is zero, so no relative band")
    after = time >= start
    outside = after & (np.abs(signal - final) > band)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == time.size - 1:
        raise DataError("signal has not settled by the end of the record")
    # interpolate the exit from the band between the last two samples
    t0, t1 = time[last], time[last + 1]
    e0 = abs(signal[last] - final) - band
    e1 = abs(signal[last + 1] - final) - band
    exit_time = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(exit_time - start)


def integrator_noise_electrons(frequency, current_psd, tint):
    """RMS charge noise, in electrons, of a current with one-sided spectral
    density current_psd (A^2/Hz) integrated for tint: the integral of
    S(f) tint^2 sinc^2(pi f tint) over f. Below the first frequency S is
    taken as flat, and above the last one the white tail is added."""
    frequency = np.asarray(frequency, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    if frequency.size < 2 or frequency.size != current_psd.size:
        raise DataError("noise needs matching frequency and density vectors")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DataError("frequencies must be positive and rising")
    if np.any(current_psd < 0):
        raise DataError("negative noise density")
    if tint <= 0:
        raise DataError("integration time must be positive")
    x = math.pi * frequency * tint
    weight = tint ** 2 * (np.sin(x) / x) ** 2
    inband = np.trapezoid(current_psd * weight, frequency)
    below = current_psd[0] * tint ** 2 * frequency[0]
    tail = current_psd[-1] / (2 * math.pi ** 2 * frequency[-1])
    return math.sqrt(inband + below + tail) / ELECTRON


def ktc_electrons(temp_celsius, capacitance):
    if capacitance <= 0:
        raise DataError("capacitance must be positive")
    kelvin = temp_celsius + 273.15
    if kelvin <= 0:
        raise DataError("temperature below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin * capacitance) / ELECTRON


# --------------------------------------------------------------------------
# Commands
# --------------------------------------------------------------------------

def run_linearity(args):
    table = read_table(args.file)
    current = column(table, "iph", args.file)
    step = column(table, "vstep", args.file)
    charge = column(table, "qint", args.file)
    top = int(np.argmax(current))
    return [("inl_pct", endpoint_inl(current, step)),
            ("capacity_e", charge[top] / ELECTRON)]


def run_settle(args):
    figures = []
    for label, path, start, stop in args.record:
        try:
            start, stop = float(start), float(stop)
        except ValueError:
            raise DataError(f"record {label}: start or stop is not a number") from None
        table = read_table(path)
        time = column(table, "time", path)
        signal = column(table, args.signal, path)
        if not start < stop <= time[-1]:
            raise DataError(f"record {label}: window {start:g} to {stop:g} s is not inside the data")
        inside = time <= stop
        figures.append((label, settle_time(time[inside], signal[inside], start, args.tol) * 1e6))
    if len(figures) > 1:
        figures.append((args.name, max(value for _, value in figures)))
    else:
        figures = [(args.name, figures[0][1])]
    return figures


def _env_float(name):
    text = os.environ.get(name)
    try:
        return float(text) if text is not None else None
    except ValueError:
        return None


def run_noise(args):
    if args.temp is None:
        raise DataError("no temperature: give --temp or set SIGNOFF_TEMP")
    table = read_table(args.file)
    frequency = column(table, "frequency", args.file)
    density = column(table, "onoise_spectrum", args.file)
    current_psd = (density / args.gain) ** 2
    mirror = integrator_noise_electrons(frequency, current_psd, args.tint)
    extra = read_table(args.cint_file)
    cint = column(extra, "cint", args.cint_file)[0]
    buffer_volts = column(extra, "buffer_noise_v", args.cint_file)[0]
    reset = ktc_electrons(args.temp, cint)
    buffer = buffer_volts * cint / ELECTRON
    total = math.sqrt(mirror ** 2 + reset ** 2 + buffer ** 2)
    return [("mirror_noise_e", mirror), ("ktc_noise_e", reset), ("buffer_noise_e", buffer),
            ("cint_pf", cint * 1e12), ("read_noise_e", total)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from bench data files")
    commands = parser.add_subparsers(dest="command", required=True)

    linearity = commands.add_parser("linearity", help="INL and charge capacity")
    linearity.add_argument("file")
    linearity.set_defaults(run=run_linearity)

    settle = commands.add_parser("settle", help="settling time in microseconds, worst of the records")
    settle.add_argument("--record", nargs=4, action="append", required=True,
                        metavar=("LABEL", "FILE", "START", "STOP"),
                        help="settling from START, to the value at STOP (seconds)")
    settle.add_argument("--signal", required=True)
    settle.add_argument("--name", required=True)
    settle.add_argument("--tol", type=float, default=0.01)
    settle.set_defaults(run=run_settle)

    noise = commands.add_parser("noise", help="integrated read noise with kTC")
    noise.add_argument("file")
    noise.add_argument("--gain", type=float, required=True,
                       help="transresistance of the bench's current probe, ohms")
    noise.add_argument("--tint", type=float, required=True)
    noise.add_argument("--cint-file", required=True,
                       help="table with cint (F) and buffer_noise_v (V rms at the column line)")
    noise.add_argument("--temp", type=float, default=_env_float("SIGNOFF_TEMP"),
                       help="celsius; default SIGNOFF_TEMP")
    noise.set_defaults(run=run_noise)

    args = parser.parse_args(argv)
    try:
        figures = args.run(args)
    except DataError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
