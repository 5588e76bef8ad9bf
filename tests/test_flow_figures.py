# ==========================================================================
# test_flow_figures.py : known-answer tests of the flow figures
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return str(CASES / name)


def figures(drc, *timing):
    return flow_figures.figures(case(drc), [case(name) for name in timing])


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_clean_run():
    result = figures("drc_clean.rpt", "timing_slow.rpt", "timing_fast.rpt")
    assert result["setup_slack_ns"] == pytest.approx(8.9253, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.1388, abs=1e-9)
    assert result["violations"] == 0


def test_one_corner():
    corner = flow_figures.read_timing(case("timing_fast_failing.rpt"))
    assert corner == {
        "corner": "fast",
        "setup_slack_ns": pytest.approx(12.25, abs=1e-9),
        "hold_slack_ns": pytest.approx(-0.073, abs=1e-9),
        "unconstrained": 2,
        "antenna_violations": 1,
        "electrical_violations": 2,
    }


def test_drc_entries_are_counted():
    assert flow_figures.count_drc(case("drc_clean.rpt")) == 0
    assert flow_figures.count_drc(case("drc_two.rpt")) == 2


def test_negative_slack_keeps_its_sign():
    result = figures("drc_two.rpt", "timing_slow_failing.rpt", "timing_fast_failing.rpt")
    assert result["setup_slack_ns"] == pytest.approx(-1.375, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.073, abs=1e-9)
    # 2 routing, 3 unconstrained (slow), 1 antenna (fast), 1 + 2 electrical
    assert result["violations"] == 9


# --------------------------------------------------------------------------
# Worst of both corners, in either order
# --------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, setup, hold", [
    ("timing_slow.rpt", "timing_fast.rpt", 8.9253, 0.1388),
    ("timing_slow.rpt", "timing_fast_failing.rpt", 8.9253, -0.073),
    ("timing_slow_failing.rpt", "timing_fast.rpt", -1.375, 0.1388),
    ("timing_slow_failing.rpt", "timing_fast_failing.rpt", -1.375, -0.073),
])
def test_worst_of_both_orders(slow, fast, setup, hold):
    for order in ((slow, fast), (fast, slow)):
        result = figures("drc_clean.rpt", *order)
        assert result["setup_slack_ns"] == pytest.approx(setup, abs=1e-9)
        assert result["hold_slack_ns"] == pytest.approx(hold, abs=1e-9)


def test_counts_taken_once_per_kind():
    for order in (("timing_slow_failing.rpt", "timing_fast_failing.rpt"),
                  ("timing_fast_failing.rpt", "timing_slow_failing.rpt")):
        # 3 unconstrained and 1 antenna once, 1 + 2 electrical added
        assert figures("drc_clean.rpt", *order)["violations"] == 7


# --------------------------------------------------------------------------
# Reports that must fail
# --------------------------------------------------------------------------

@pytest.mark.parametrize("drc, timing", [
    ("drc_absent.rpt", ["timing_slow.rpt", "timing_fast.rpt"]),
    ("drc_garbled.rpt", ["timing_slow.rpt", "timing_fast.rpt"]),
    ("drc_clean.rpt", ["timing_slow.rpt", "timing_absent.rpt"]),
    ("drc_clean.rpt", ["timing_garbled.rpt", "timing_fast.rpt"]),
    ("drc_clean.rpt", ["timing_missing_key.rpt", "timing_fast.rpt"]),
    ("drc_clean.rpt", ["timing_no_path.rpt", "timing_fast.rpt"]),
    ("drc_clean.rpt", ["timing_slow.rpt", "timing_slow.rpt"]),
    ("drc_clean.rpt", []),
])
def test_bad_reports_fail(drc, timing):
    with pytest.raises(flow_figures.ReportError):
        figures(drc, *timing)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPTS / "flow_figures.py"), *args],
                          capture_output=True, text=True)


def test_prints_three_lines():
    done = run("--drc", case("drc_two.rpt"), case("timing_fast.rpt"), case("timing_slow_failing.rpt"))
    assert done.returncode == 0
    assert done.stdout.splitlines() == [
        "setup_slack_ns = -1.3750",
        "hold_slack_ns = 0.1388",
        "violations = 6",
    ]


def test_garbled_report_exits_non_zero():
    done = run("--drc", case("drc_clean.rpt"), case("timing_garbled.rpt"), case("timing_fast.rpt"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "timing_garbled.rpt" in done.stderr
