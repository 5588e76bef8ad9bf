# ==============================================================================
# test_trim_search.py : known answers of the trim search's measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import trim_search  # noqa: E402
from model_bench import BenchError  # noqa: E402

HEADER = """* fast
.lib /kit/cornerMOShv.lib mos_ff
.option seed=7
.temp 85
.param vdd=3.6
.param vdd_logic=1.32
"""


# ------------------------------------------------------------------------------
# Test header
# ------------------------------------------------------------------------------

def test_header_takes_test_conditions_and_keeps_process_and_seed():
    text = trim_search.test_header(HEADER)
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text and ".param vdd_logic=1.2\n" in text
    assert ".lib /kit/cornerMOShv.lib mos_ff" in text and ".option seed=7" in text
    assert ".temp 85" not in text and "vdd=3.6" not in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp 85\n", ""),
    HEADER + ".temp 85\n",
    HEADER.replace(".param vdd_logic=1.32\n", ""),
])
def test_header_without_exactly_one_setting_fails(broken):
    with pytest.raises(BenchError):
        trim_search.test_header(broken)


# ------------------------------------------------------------------------------
# Control lines
# ------------------------------------------------------------------------------

def test_code_sweep_steps_every_code_at_the_trim_current():
    lines = trim_search.code_sweep("a.dat").splitlines()
    assert lines == ["alter idet dc = 5e-08", "dc vcode 0 31 1", "wrdata a.dat v(det) i(vcapb)", "destroy $curplot"]


def test_current_sweep_holds_the_code():
    lines = trim_search.current_sweep(20, (200e-9, 5e-9, -5e-9), "r.dat").splitlines()
    assert lines[:2] == ["alter vcode dc = 20", "dc idet 2e-07 5e-09 -5e-09"]
    with pytest.raises(BenchError):
        trim_search.current_sweep(32, (200e-9, 5e-9, -5e-9), "r.dat")


def code_table(carried=50e-9, codes=32):
    return {"v-sweep": np.arange(codes, dtype=float), "v(det)": ramp(-0.3e-3)[:codes],
            "i(vcapb)": np.full(codes, carried)}


def test_code_biases_read_every_code():
    assert trim_search.code_biases(code_table(), "test") == pytest.approx(ramp(-0.3e-3))
    with pytest.raises(BenchError):
        trim_search.code_biases(code_table(codes=31), "test")


def test_code_sweep_of_a_dead_loop_gives_no_figure():
    with pytest.raises(measure.NoFigure):
        trim_search.code_biases(code_table(carried=0.0), "test")


# ------------------------------------------------------------------------------
# Search and steps
# ------------------------------------------------------------------------------

def ramp(offset, step=0.2e-3):
    return offset + step * (np.arange(32) - 16)


def test_choose_code_takes_the_code_nearest_zero():
    # -0.75 mV at the reset code and 0.2 mV steps: code 20 gives +0.05 mV
    assert trim_search.choose_code(ramp(-0.75e-3)) == 20
    # +0.75 mV at the reset code is nulled below it, at code 12 (-0.05 mV)
    assert trim_search.choose_code(ramp(0.75e-3)) == 12


@pytest.mark.parametrize("offset", [-3.5e-3, 3.5e-3])
def test_edge_code_gives_no_figure(offset):
    with pytest.raises(measure.NoFigure):
        trim_search.choose_code(ramp(offset))


def test_steps_give_the_mean_step_and_the_worst_dnl():
    biases = ramp(0.0)
    biases[21:] -= 0.1e-3          # step 20 to 21 is 0.1 mV, half a step
    lsb, dnl, code, largest = trim_search.steps(biases)
    assert lsb == pytest.approx((biases[-1] - biases[0]) / 31)
    assert code == 20
    assert dnl == pytest.approx(0.1e-3 / lsb - 1)
    assert largest == pytest.approx(0.2e-3)

    biases = ramp(0.0)
    biases[9:] -= 0.5e-3           # a step of -0.3 mV, non-monotonic
    biases[21:] += 0.2e-3          # and one of 0.4 mV
    _, dnl, code, largest = trim_search.steps(biases)
    assert code == 8 and dnl < -1
    assert largest == pytest.approx(0.4e-3)


def test_reversed_trim_gives_no_figure():
    with pytest.raises(measure.NoFigure):
        trim_search.steps(-ramp(0.0))


def test_steps_want_every_code():
    with pytest.raises(BenchError):
        trim_search.steps(ramp(0.0)[:31])
    with pytest.raises(BenchError):
        trim_search.choose_code(np.append(ramp(0.0)[:31], np.nan))


@pytest.mark.parametrize("values, expected", [([0.3, -0.4, 0.1], -0.4), ([-0.4, 0.45, 0.1], 0.45)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert trim_search.worst(values) == expected
    assert trim_search.worst(values[::-1]) == expected


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def sweep_table(carried_scale=1.0):
    current = np.array([200e-9, 150e-9, 100e-9, 50e-9])
    return {"i-sweep": current, "v(det)": np.array([1e-4, 2e-4, 3e-4, 4e-4]),
            "i(vcapb)": current * carried_scale}


def test_sweep_points_read_every_point():
    current, detector = trim_search.sweep_points(sweep_table(), "test")
    assert detector[current == pytest.approx(50e-9)] == pytest.approx(4e-4)
    assert list(current) == pytest.approx([200e-9, 150e-9, 100e-9, 50e-9])


def test_dead_loop_gives_no_figure():
    with pytest.raises(measure.NoFigure):
        trim_search.sweep_points(sweep_table(carried_scale=0.5), "test")
    table = sweep_table()
    table["i(vcapb)"] = np.zeros(4)
    with pytest.raises(measure.NoFigure):
        trim_search.sweep_points(table, "test")


def test_mirror_mismatch_is_not_a_dead_loop():
    current, _ = trim_search.sweep_points(sweep_table(carried_scale=0.93), "test")
    assert len(current) == 4
    with pytest.raises(measure.NoFigure):
        trim_search.sweep_points(sweep_table(carried_scale=0.85), "test")
    with pytest.raises(measure.NoFigure):
        trim_search.sweep_points(sweep_table(carried_scale=1.15), "test")


def test_missing_column_fails():
    table = sweep_table()
    del table["v(det)"]
    with pytest.raises(BenchError):
        trim_search.sweep_points(table, "test")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim_search.main([]) == 1
    assert "run under signoff" in capsys.readouterr().err
