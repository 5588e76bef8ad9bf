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
HOLD_FRACTION = 0.1


class DataError(Exception):
    pass


class NoFigure(DataError):
    """The record is sound, but the circuit in it is dead, stuck or never
    settles, so the bench prints no figure and its row fails."""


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


def settle_time(time, signal, start, tol=0.01, final=None, hold=0.0):
    """Time from start until the signal stays within tol (relative) of its
    final value, which is its last sample unless given. The signal must then
    stay inside the band for at least hold before the record ends."""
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
        raise NoFigure("signal has not settled by the end of the record")
    # interpolate the exit from the band between the last two samples
    t0, t1 = time[last], time[last + 1]
    e0 = abs(signal[last] - final) - band
    e1 = abs(signal[last + 1] - final) - band
    exit_time = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    if time[-1] - exit_time < hold:
        raise NoFigure(f"signal settles only {time[-1] - exit_time:g} s before the end of the record, "
                        f"less than the {hold:g} s it must hold")
    return float(exit_time - start)


def expected_window(expect, within=None, factor=None):
    """Bounds of a final value: within a relative tolerance of the
    expected value, or within a factor of it."""
    if expect == 0 or not math.isfinite(expect):
        raise DataError("expected value must be finite and non-zero")
    if (within is None) == (factor is None):
        raise DataError("give exactly one of a relative window and a factor")
    if within is not None:
        if not 0 < within < 1:
            raise DataError(f"relative window {within:g} is not between 0 and 1")
        bounds = (expect * (1 - within), expect * (1 + within))
    else:
        if not factor > 1:
            raise DataError(f"factor {factor:g} is not above 1")
        bounds = (expect / factor, expect * factor)
    return min(bounds), max(bounds)


def check_within(label, value, bounds):
    low, high = bounds
    if not low <= value <= high:
        raise NoFigure(f"{label} {value:.4g} lies outside {low:.4g} to {high:.4g}")


def window_times(what, start, stop):
    try:
        return float(start), float(stop)
    except ValueError:
        raise DataError(f"{what}: start or stop is not a number") from None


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
# Frame records
# --------------------------------------------------------------------------

def falling_edge(time, signal, after=None, name="signal"):
    """Time of the first fall through the middle of the signal's swing,
    after a given time, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    high, low = np.max(signal), np.min(signal)
    if high <= low:
        raise DataError(f"{name} never switches")
    middle = (high + low) / 2
    above = signal > middle
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if after is not None:
        falls = falls[time[falls + 1] > after]
    if falls.size == 0:
        where = f" after {after:g} s" if after is not None else ""
        raise DataError(f"{name} has no falling edge{where}")
    k = falls[0]
    fraction = (signal[k] - middle) / (signal[k] - signal[k + 1])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def integral(time, signal, start, end):
    """Trapezoidal integral of the signal from start to end, with both ends
    interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise DataError(f"window {start:g} to {end:g} s is not inside the record")
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, signal)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    return float(np.trapezoid(values, points))


def average(time, signal, start, end):
    return integral(time, signal, start, end) / (end - start)


def frame_edges(time, reset, select):
    """Fall of rst, where integration starts, and the next fall of sel,
    where it ends."""
    time = np.asarray(time, dtype=float)
    if time.size < 3 or np.any(np.diff(time) < 0):
        raise DataError("frame record needs a rising time axis")
    start = falling_edge(time, reset, name="rst")
    return start, falling_edge(time, select, after=start, name="sel")


def photocurrent(photo, path=""):
    iph = float(photo[0])
    if iph <= 0 or np.any(photo != iph):
        raise DataError(f"{path}: iph is not one positive value")
    return iph


def check_carried(path, time, current, start, iph, within):
    """The mirrored current at the fall of rst must lie within the window
    around the photocurrent, or the loop was dead, stuck or never released."""
    check_within(f"{path}: mirrored current at the fall of rst", float(np.interp(start, time, current)),
                 expected_window(iph, within=within))


def integration_window(time, output, reset, select, current):
    """Output step and integrated charge over one window, from the fall of
    rst, where the reset level is read, to the end of the record, where the
    output is held after the fall of sel."""
    start, sample = frame_edges(time, reset, select)
    end = float(time[-1])
    if not sample < end:
        raise DataError("record ends at the fall of sel, so no held output is read")
    levels = np.interp([start, end], time, output)
    return {"start": start, "sample": sample, "end": end,
            "step": float(levels[1] - levels[0]),
            "charge": integral(time, current, start, end)}


def frame_window(table, within, path=""):
    names = ("time", "v(out)", "v(rst)", "v(sel)", "i(vcapb)", "iph")
    time, output, reset, select, current, photo = (column(table, name, path) for name in names)
    iph = photocurrent(photo, path)
    window = integration_window(time, output, reset, select, current)
    check_carried(path, time, current, window["start"], iph, within)
    if window["step"] <= 0 or window["charge"] <= 0:
        raise NoFigure(f"{path}: output step {window['step']:.4g} V and charge "
                        f"{window['charge']:.4g} C are not both positive")
    window["iph"] = iph
    return window


def read_frame(path, within):
    return frame_window(read_table(path), within, path)


def rising_crossings(signal):
    """Indices of the first sample at or above the middle of the signal's
    swing after each rise through it."""
    signal = np.asarray(signal, dtype=float)
    high, low = np.max(signal), np.min(signal)
    if high <= low:
        return np.array([], dtype=int)
    above = signal >= (high + low) / 2
    return np.nonzero(~above[:-1] & above[1:])[0] + 1


def strobed_frames(table, path=""):
    """Frames of a record driven by the sequencer, each from the fall of pd
    to the rise of the sample strobe, where the held output is read."""
    time = column(table, "time", path)
    strobes = rising_crossings(column(table, "v(sample)", path))
    if strobes.size == 0:
        raise NoFigure(f"{path}: the sample strobe never rises, so no frame ended")
    wakes = rising_crossings(-column(table, "v(pd)", path))
    frames = []
    for number, end in enumerate(strobes, start=1):
        earlier = wakes[wakes < end]
        if earlier.size == 0:
            raise NoFigure(f"{path}: frame {number} has a sample strobe at "
                           f"{time[end]:.4g} s but pd never fell before it")
        begin = earlier[-1]
        frames.append({name: values[begin:end + 1] for name, values in table.items()})
    return frames


def read_strobed_frames(path, within):
    table = read_table(path)
    return [frame_window(frame, within, f"{path} frame {number}")
            for number, frame in enumerate(strobed_frames(table, path), start=1)]


# --------------------------------------------------------------------------
# Commands
# --------------------------------------------------------------------------

def linearity_figures(current, step, charge):
    top = int(np.argmax(current))
    return [("inl_pct", endpoint_inl(current, step)),
            ("capacity_e", charge[top] / ELECTRON)]


def run_frame(args):
    if args.strobe:
        windows = read_strobed_frames(args.file, args.within)
        if len(windows) != 1:
            raise DataError(f"{args.file}: {len(windows)} frames, expected one")
        window = windows[0]
    else:
        window = read_frame(args.file, args.within)
    return [("transimpedance_mohm", window["step"] / window["iph"] / 1e6),
            ("swing_v", window["step"])]


def run_frames(args):
    if args.strobe:
        windows = [window for path in args.files for window in read_strobed_frames(path, args.within)]
    else:
        windows = [read_frame(path, args.within) for path in args.files]
    if args.count is not None and len(windows) != args.count:
        raise NoFigure(f"{len(windows)} frames were read, {args.count} were started")
    return linearity_figures(np.array([window["iph"] for window in windows]),
                             np.array([window["step"] for window in windows]),
                             np.array([window["charge"] for window in windows]))


def run_settle(args):
    bounds = expected_window(args.expect, args.within, args.factor)
    figures = []
    for label, path, start, stop in args.record:
        start, stop = window_times(f"record {label}", start, stop)
        table = read_table(path)
        time = column(table, "time", path)
        signal = column(table, args.signal, path)
        if not start < stop <= time[-1]:
            raise DataError(f"record {label}: window {start:g} to {stop:g} s is not inside the data")
        inside = time <= stop
        check_within(f"record {label}: final {args.signal}", signal[inside][-1], bounds)

        # A band entered just before the stop shows no settling, so the signal
        # must stay in it for a tenth of the window.
        hold = HOLD_FRACTION * (stop - start)
        figures.append((label, settle_time(time[inside], signal[inside], start, args.tol, hold=hold) * 1e6))
    if len(figures) > 1:
        figures.append((args.name, max(value for _, value in figures)))
    else:
        figures = [(args.name, figures[0][1])]
    return figures


def run_power(args):
    table = read_table(args.file)
    names = ("time", "i_total", "p_supply", "v(pd)", "v(rst)", "v(sel)", "i(vcapb)", "iph")
    time, supply, power, powerdown, reset, select, current, photo = (
        column(table, name, args.file) for name in names)
    iph = photocurrent(photo, args.file)
    start, sample = frame_edges(time, reset, select)
    check_carried(args.file, time, current, start, iph, args.within)
    asleep = (powerdown - np.min(powerdown)) > 0.5 * (np.max(powerdown) - np.min(powerdown))
    figures = []
    for label, begin, stop in args.sleep:
        begin, stop = window_times(f"sleep {label}", begin, stop)
        inside = (time >= begin) & (time <= stop)
        if not np.all(asleep[inside]):
            raise DataError(f"sleep {label}: pd is not asserted from {begin:g} to {stop:g} s")
        figures.append((label, average(time, supply, begin, stop) * 1e9))
    figures.append(("pd_current_na", max(value for _, value in figures)))
    figures.append(("active_uw", average(time, power, start, sample) * 1e6))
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

    frame = commands.add_parser("frame", help="transimpedance of one frame record")
    frame.add_argument("file")
    frame.add_argument("--within", type=float, required=True,
                       help="relative window of the mirrored current at the fall of rst")
    frame.add_argument("--strobe", action="store_true",
                       help="the frame ends at the sequencer's sample strobe, v(sample)")
    frame.set_defaults(run=run_frame)

    frames = commands.add_parser("frames", help="INL and charge capacity from frame records")
    frames.add_argument("files", nargs="+")
    frames.add_argument("--within", type=float, required=True,
                        help="relative window of the mirrored current at the fall of rst")
    frames.add_argument("--strobe", action="store_true",
                        help="each record holds frames that end at the sample strobe, v(sample)")
    frames.add_argument("--count", type=int,
                        help="frames the bench started, every one of which must be read")
    frames.set_defaults(run=run_frames)

    settle = commands.add_parser("settle", help="settling time in microseconds, worst of the records")
    settle.add_argument("--record", nargs=4, action="append", required=True,
                        metavar=("LABEL", "FILE", "START", "STOP"),
                        help="settling from START, to the value at STOP (seconds)")
    settle.add_argument("--signal", required=True)
    settle.add_argument("--name", required=True)
    settle.add_argument("--tol", type=float, default=0.01)
    settle.add_argument("--expect", type=float, required=True,
                        help="expected final value of the signal")
    final = settle.add_mutually_exclusive_group(required=True)
    final.add_argument("--within", type=float, help="relative window of the final value")
    final.add_argument("--factor", type=float, help="final value within this factor of --expect")
    settle.set_defaults(run=run_settle)

    power = commands.add_parser("power", help="power-down current, worst of the sleeps, and active power")
    power.add_argument("file")
    power.add_argument("--sleep", nargs=3, action="append", required=True,
                       metavar=("LABEL", "START", "STOP"), help="average supply current in nA over a sleep")
    power.add_argument("--within", type=float, required=True,
                       help="relative window of the mirrored current at the fall of rst")
    power.set_defaults(run=run_power)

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
    except NoFigure as error:
        # A run whose circuit is dead is a result, not a broken bench: no
        # figure is printed and the exit status stays 0, so the row fails.
        print(f"measure.py: no figure: {error}")
        return 0
    except DataError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
