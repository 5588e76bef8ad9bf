# ==========================================================================
# test_plot_datasheet.py : known-answer tests of the datasheet plots
# ==========================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402
from measure import DataError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def make_run(root, corners=("typical",), full_well=None, bias="bias_sweep.dat"):
    """A datasheet run folder laid out as signoff sim leaves it."""
    for corner in corners:
        folder = root / "full_well" / "spec" / "full_well" / corner
        shutil.copytree(full_well or CASES / "full_well", folder)
        folder = root / "bias_sweep" / "spec" / "bias_sweep" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / bias, folder / "bias_sweep.dat")
    folder = root / "integration_start" / "spec" / "integration_start" / "typical"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "integration_start_100na.dat", folder)
    return root


# --------------------------------------------------------------------------
# Full-well frames
# --------------------------------------------------------------------------

def test_full_well_known_answer():
    # steps of 5 MOhm times the current up to 220 nA, clipped to 1.2 V at 300 nA
    series = plot_datasheet.full_well_series(CASES / "full_well")
    assert series["current"] == pytest.approx([5e-9, 100e-9, 220e-9, 300e-9])
    assert series["step"] == pytest.approx([0.025, 0.5, 1.1, 1.2])
    # current held from the fall of rst at 1.05 us to the end at 4 us
    assert series["charge"][-1] == pytest.approx(300e-9 * 2.95e-6, rel=1e-9)
    assert np.isnan(series["inl"][:2]).all()
    assert series["inl"][2] == pytest.approx(0.0, abs=1e-9)
    # line through 5 and 300 nA, 0.21864 V above the 220 nA point
    assert series["inl"][3] == pytest.approx(18.2203, rel=1e-4)
    assert series["left_out"] == []


def test_full_well_leaves_out_a_dead_frame(tmp_path):
    folder = tmp_path / "frames"
    shutil.copytree(CASES / "full_well", folder)
    shutil.copy(CASES / "full_well_400na_dead.dat", folder / "full_well_400na.dat")
    series = plot_datasheet.full_well_series(folder)
    assert series["current"] == pytest.approx([5e-9, 100e-9, 220e-9, 300e-9])
    assert len(series["left_out"]) == 1
    assert series["left_out"][0].startswith("full_well_400na.dat")


def test_full_well_garbled_record_fails(tmp_path):
    folder = tmp_path / "frames"
    shutil.copytree(CASES / "full_well", folder)
    shutil.copy(CASES / "full_well_300na_garbled.dat", folder / "full_well_300na.dat")
    with pytest.raises(DataError, match="unparsed"):
        plot_datasheet.full_well_series(folder)


def test_full_well_needs_three_frames(tmp_path):
    shutil.copy(CASES / "full_well" / "full_well_5na.dat", tmp_path)
    shutil.copy(CASES / "full_well" / "full_well_100na.dat", tmp_path)
    with pytest.raises(DataError, match="at least three"):
        plot_datasheet.full_well_series(tmp_path)


# --------------------------------------------------------------------------
# Bias sweep and wake record
# --------------------------------------------------------------------------

def test_bias_known_answer():
    series = plot_datasheet.bias_series(CASES / "bias_sweep.dat")
    assert series["current"] == pytest.approx([5e-9, 100e-9, 200e-9])
    assert series["bias"] == pytest.approx([-1.2e-3, -1.3e-3, -1.4e-3])


def test_bias_refuses_a_dead_loop():
    with pytest.raises(DataError, match="does not carry"):
        plot_datasheet.bias_series(CASES / "bias_sweep_dead.dat")


def test_bias_missing_record_fails(tmp_path):
    with pytest.raises(DataError, match="no such data file"):
        plot_datasheet.bias_series(tmp_path / "bias_sweep.dat")


def test_wake_window():
    data = plot_datasheet.wake_series(CASES / "integration_start_100na.dat", 60e-6)
    assert data["time"][-1] == pytest.approx(60e-6)
    assert data["time"].size == 6
    assert data["mirror"][-1] == pytest.approx(99e-9)
    assert data["det"][4] == pytest.approx(-2e-3)


def test_wake_window_outside_record_fails():
    with pytest.raises(DataError, match="not inside"):
        plot_datasheet.wake_series(CASES / "integration_start_100na.dat", 1e-3)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def test_main_writes_three_plots(tmp_path):
    run = make_run(tmp_path / "run", corners=("typical", "fast"))
    out = tmp_path / "plots"
    assert plot_datasheet.main([str(run), "--out", str(out), "--corners", "typical,fast"]) == 0
    for name in ("datasheet_full_well.png", "datasheet_bias.png", "datasheet_wake.png"):
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert b"plot_datasheet.py" in data


def test_main_missing_corner_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", corners=("typical",))
    assert plot_datasheet.main([str(run), "--out", str(tmp_path / "plots")]) == 1
    assert "no run of full_well at slow" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_main_dead_bias_sweep_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", bias="bias_sweep_dead.dat")
    assert plot_datasheet.main([str(run), "--out", str(tmp_path / "plots"), "--corners", "typical"]) == 1
    assert "does not carry" in capsys.readouterr().err
