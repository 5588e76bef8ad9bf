#!/usr/bin/env python3
# ==========================================================================
# flow_figures.py : slack and violations of the routed sequencer
# ==========================================================================
import argparse
import math
import re
import sys

TIMING_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns",
               "unconstrained", "antenna_violations", "electrical_violations")
COUNT_KEYS = ("unconstrained", "antenna_violations", "electrical_violations")

# The same endpoints and nets are checked at both corners, so these counts
# are taken once. Slew, capacitance and fanout differ by corner and add up.
SHARED_KEYS = ("unconstrained", "antenna_violations")
CORNER_KEYS = ("electrical_violations",)
SLACK_KEYS = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA gives a slack of about 1e30 where no path is timed.
SLACK_CEILING_NS = 1e6

DRC_HEADER = re.compile(r"^violation type:\s*\S")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox\s*=|comment:)")


class ReportError(Exception):
    pass


# --------------------------------------------------------------------------
# Reports
# --------------------------------------------------------------------------

def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_timing(path):
    """The figures of one corner from the report that timing.tcl writes."""
    values = {}
    for number, line in enumerate(_read(path).splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in TIMING_KEYS:
            raise ReportError(f"{path}:{number}: unparsed line {line.strip()!r}")
        key, text = fields
        if key in values:
            raise ReportError(f"{path}:{number}: {key} given twice")
        values[key] = text

    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")

    figures = {"corner": values["corner"]}
    for key in SLACK_KEYS:
        try:
            slack = float(values[key])
        except ValueError:
            raise ReportError(f"{path}: {key} is not a number: {values[key]!r}") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_CEILING_NS:
            raise ReportError(f"{path}: {key} of {values[key]} means no path was timed")
        figures[key] = slack
    for key in COUNT_KEYS:
        if not re.fullmatch(r"\d+", values[key]):
            raise ReportError(f"{path}: {key} is not a count: {values[key]!r}")
        figures[key] = int(values[key])
    return figures


def count_drc(path):
    """Violations in the detailed router's DRC report; an empty report is a
    clean route."""
    count = 0
    for number, line in enumerate(_read(path).splitlines(), start=1):
        if not line.strip():
            continue
        if DRC_HEADER.match(line):
            count += 1
        elif not (count and DRC_DETAIL.match(line)):
            raise ReportError(f"{path}:{number}: unparsed line {line.strip()!r}")
    return count


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def figures(drc_path, timing_paths):
    if not timing_paths:
        raise ReportError("no timing report given")
    corners = [read_timing(path) for path in timing_paths]
    names = [corner["corner"] for corner in corners]
    if len(set(names)) != len(names):
        raise ReportError(f"a corner is reported twice: {' '.join(names)}")

    violations = count_drc(drc_path)
    for key in SHARED_KEYS:
        violations += max(corner[key] for corner in corners)
    for key in CORNER_KEYS:
        violations += sum(corner[key] for corner in corners)
    return {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
        "violations": violations,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("timing", nargs="+", help="timing report of each corner")
    args = parser.parse_args(argv)
    try:
        result = figures(args.drc, args.timing)
    except ReportError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
