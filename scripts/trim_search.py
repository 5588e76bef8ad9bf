#!/usr/bin/env python3
# ==============================================================================
# trim_search.py : trim code found at test, judged at the corner
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from model_bench import BenchError, environment, field, fill, record, run_deck, sweep, tag  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim" / "code_sweep.sp"
CHANNEL = ROOT / "cells" / "channel.spice"

# ------------------------------------------------------------------------------
# Test conditions and sweeps
# ------------------------------------------------------------------------------

# A chip is trimmed once, at test, with the corner's own process and sample.
TEST_TEMP = 27.0
TEST_VDD = 3.3
TEST_VDD_LOGIC = 1.2
TRIM_CURRENT = 50e-9

CODES = 32
RESET_CODE = 16

# The residual sweep runs down from 200 nA, so that each point starts from
# a running loop.
RESIDUAL_SWEEP = (200e-9, 5e-9, -5e-9)

# carried current within 10 % and 1 nA of the photocurrent, as the bias and
# loop benches, since MP5 against MP1 alone has a sigma of 2.3 % at slow
CARRIED_WITHIN = 0.10
CARRIED_LEAKAGE = 1e-9


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

HEADER_LINES = {
    "temp": (re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE), ".temp {temp:g}"),
    "vdd": (re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE), ".param vdd={vdd:g}"),
    "vdd_logic": (re.compile(r"^\.param\s+vdd_logic\s*=\s*\S+\s*$", re.IGNORECASE), ".param vdd_logic={vdd_logic:g}"),
}


def test_header(text, temp=TEST_TEMP, vdd=TEST_VDD, vdd_logic=TEST_VDD_LOGIC):
    """The corner's header with its temperature and supplies set to the test
    conditions. Process, sample seed and passives stay the corner's."""
    lines = text.splitlines()
    values = {"temp": temp, "vdd": vdd, "vdd_logic": vdd_logic}
    for name, (pattern, replacement) in HEADER_LINES.items():
        found = [index for index, line in enumerate(lines) if pattern.match(line.strip())]
        if len(found) != 1:
            raise BenchError(f"header: {len(found)} lines set {name}, expected exactly one")
        lines[found[0]] = replacement.format(**values)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Control lines
# ------------------------------------------------------------------------------

# Each code's own sweep started from a cold operating point, which failed
# to converge for every code and fell back to a transient one. A sweep of
# the code at a fixed current starts each point from the last.
def code_sweep(name):
    """Every code at the trim current, in one DC sweep of vcode."""
    return "\n".join([f"alter idet dc = {tag(TRIM_CURRENT)}", f"dc vcode 0 {CODES - 1} 1",
                      f"wrdata {name} v(det) i(vcapb)", "destroy $curplot"])


def current_sweep(code, span, name):
    """One code over the photocurrent, swept down from the top."""
    if not 0 <= code < CODES:
        raise BenchError(f"code {code} is outside 0 to {CODES - 1}")
    return "\n".join([f"alter vcode dc = {code}", f"dc idet {sweep(*span)}",
                      f"wrdata {name} v(det) i(vcapb)", "destroy $curplot"])


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def check_carried(expected, carried, places, what):
    """The loop carries each expected current within 10 % and 1 nA, or the
    record is of a dead or stuck loop."""
    error = np.abs(carried - expected) - (CARRIED_WITHIN * expected + CARRIED_LEAKAGE)
    if np.any(error > 0):
        worst = int(np.argmax(error))
        raise measure.NoFigure(f"{what}: {carried[worst]:.4g} A carried {places[worst]}, "
                               f"so the loop is dead or stuck")


def sweep_points(table, what):
    """Photocurrent and detector bias of one sweep, after a check that the
    loop carries the photocurrent at every point."""
    current = np.asarray(field(table, "i-sweep", what), dtype=float)
    detector = np.asarray(field(table, "v(det)", what), dtype=float)
    carried = np.asarray(field(table, "i(vcapb)", what), dtype=float)
    if current.size == 0:
        raise BenchError(f"{what}: empty sweep")
    check_carried(current, carried, [f"for {value:.4g} A" for value in current], what)
    return current, detector


def code_biases(table, what):
    """Detector bias at each code from a sweep of vcode, after a check that
    the loop carries the trim current at every code."""
    codes = np.asarray(field(table, "v-sweep", what), dtype=float)
    detector = np.asarray(field(table, "v(det)", what), dtype=float)
    carried = np.asarray(field(table, "i(vcapb)", what), dtype=float)
    if codes.shape != (CODES,) or not np.allclose(codes, np.arange(CODES)):
        raise BenchError(f"{what}: expected codes 0 to {CODES - 1}")
    check_carried(np.full(CODES, TRIM_CURRENT), carried, [f"at code {code}" for code in range(CODES)], what)
    return detector


def choose_code(biases):
    """Code that brings the bias closest to zero. An edge code means the
    range does not reach zero with a step to spare, so it gives no figure."""
    biases = np.asarray(biases, dtype=float)
    if biases.shape != (CODES,) or not np.all(np.isfinite(biases)):
        raise BenchError(f"search: expected {CODES} finite biases")
    code = int(np.argmin(np.abs(biases)))
    if code in (0, CODES - 1):
        raise measure.NoFigure(f"search: the best code is the edge code {code} "
                               f"({biases[code] * 1e3:.3f} mV), so the range is short")
    return code


def steps(biases):
    """Mean step over the whole range, the worst differential nonlinearity
    with its code, and the largest step, all from the bias at each code."""
    biases = np.asarray(biases, dtype=float)
    if biases.shape != (CODES,) or not np.all(np.isfinite(biases)):
        raise BenchError(f"steps: expected {CODES} finite biases")
    lsb = (biases[-1] - biases[0]) / (CODES - 1)
    if lsb <= 0:
        raise measure.NoFigure(f"steps: the bias falls from code 0 to code {CODES - 1}, so the trim is reversed")
    dnl = np.diff(biases) / lsb - 1
    return lsb, float(np.min(dnl)), int(np.argmin(dnl)), float(np.max(np.diff(biases)))


def worst(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def deck_text(header, netlist, control):
    return fill(DECK.read_text(), {"HEADER": header, "NETLIST": netlist, "CHANNEL": CHANNEL,
                                   "CONTROL": control})


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search: code at test, residual bias at the corner")
    parser.parse_args(argv)
    try:
        folder, _, _ = environment()
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), os.environ["SIGNOFF_NETLIST"]
        if not DECK.is_file():
            raise BenchError(f"{DECK}: no such deck")

        # search at 27 C and 3.3 V
        test = folder / "test_header.spice"
        test.write_text(test_header(header.read_text()))
        run_deck(folder, "search", deck_text(test, netlist, code_sweep("search.dat")))
        found = code_biases(record(folder, "search.dat"), "search")
        code = choose_code(found)

        # the same code at the corner's own supply and temperature
        control = code_sweep("steps.dat") + "\n" + current_sweep(code, RESIDUAL_SWEEP, "residual.dat")
        run_deck(folder, "judge", deck_text(header, netlist, control))
        at_corner = code_biases(record(folder, "steps.dat"), "steps")
        lsb, dnl, dnl_code, largest = steps(at_corner)
        _, residual = sweep_points(record(folder, "residual.dat"), "residual")
    except measure.NoFigure as reason:
        print(f"trim_search: {reason}, no figures")
        return 0
    except (BenchError, measure.DataError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    rows = [
        ("trim_code", code),
        ("trimmed_bias_mv", worst(residual) * 1e3),
        ("trimmed_bias_max_mv", float(np.max(residual)) * 1e3),
        ("trimmed_bias_min_mv", float(np.min(residual)) * 1e3),
        ("trim_test_bias_mv", found[code] * 1e3),
        ("untrimmed_test_bias_mv", found[RESET_CODE] * 1e3),
        ("trim_lsb_mv", lsb * 1e3),
        ("trim_dnl_lsb", dnl),
        ("trim_dnl_code", dnl_code),
        ("trim_step_max_mv", largest * 1e3),
        ("trim_range_low_mv", at_corner[0] * 1e3),
        ("trim_range_high_mv", at_corner[-1] * 1e3),
    ]
    for name, value in rows:
        if not math.isfinite(value):
            print(f"trim_search: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    print(f"note: code found at {TEST_TEMP:g} C, {TEST_VDD:g} V and {TRIM_CURRENT * 1e9:g} nA, "
          f"residual from {RESIDUAL_SWEEP[1] * 1e9:g} to {RESIDUAL_SWEEP[0] * 1e9:g} nA at the corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
