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

EXTRACTED = "* The cells of bench x\n* cmi_core, extracted by Magic\n* level_shift\n"
SCHEMATIC = "* The cells of bench x\n* level_shift\n* cmi_core\n"


def write_trim(path, bias=None, mirror=None, codes=range(32)):
    """A trim sweep record at 50 nA, by default 0.2 mV per code from -3.2 mV."""
    codes = list(codes)
    bias = bias or [-3.2e-3 + 0.2e-3 * code for code in codes]
    mirror = mirror or [50e-9] * len(codes)
    lines = [" v-sweep           vdet              imirror           iph"]
    lines += [f" {code:.10e} {value:.10e} {out:.10e} {50e-9:.10e}" for code, value, out in zip(codes, bias, mirror)]
    path.write_text("\n".join(lines) + "\n")
    return path


def make_run(root, corners=("typical",), full_well=None, bias="bias_sweep.dat", cells=EXTRACTED):
    """A datasheet run folder laid out as signoff sim leaves it."""
    for corner in corners:
        folder = root / "full_well" / "spec" / "full_well" / corner
        shutil.copytree(full_well or CASES / "full_well", folder)
        (folder / "cells.spice").write_text(cells)
        folder = root / "bias_sweep" / "spec" / "bias_sweep" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / bias, folder / "bias_sweep.dat")
        (folder / "cells.spice").write_text(cells)
        folder = root / "trim_sweep" / "spec" / "trim_sweep" / corner
        folder.mkdir(parents=True)
        write_trim(folder / "trim_sweep.dat")
        (folder / "cells.spice").write_text(cells)
    folder = root / "integration_start" / "spec" / "integration_start" / "typical"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "integration_start_100na.dat", folder)
    (folder / "cells.spice").write_text(cells)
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
# Trim sweep
# --------------------------------------------------------------------------

def test_trim_known_answer(tmp_path):
    series = plot_datasheet.trim_series(write_trim(tmp_path / "trim_sweep.dat"))
    assert list(series["code"]) == list(range(32))
    assert series["bias"][16] == pytest.approx(0.0, abs=1e-12)
    assert series["step"] == pytest.approx(0.2e-3, rel=1e-9)
    assert series["current"] == pytest.approx(50e-9)


def test_trim_refuses_a_dead_loop(tmp_path):
    mirror = [50e-9] * 32
    mirror[7] = 1e-13
    with pytest.raises(DataError, match="does not carry"):
        plot_datasheet.trim_series(write_trim(tmp_path / "trim_sweep.dat", mirror=mirror))


@pytest.mark.parametrize("codes", [range(31), list(range(1, 32)) + [0], [0] * 32])
def test_trim_needs_every_code_once(tmp_path, codes):
    with pytest.raises(DataError, match="every code"):
        plot_datasheet.trim_series(write_trim(tmp_path / "trim_sweep.dat", codes=codes))


def test_trim_at_two_currents_fails(tmp_path):
    path = write_trim(tmp_path / "trim_sweep.dat")
    path.write_text(path.read_text().replace(f"{50e-9:.10e}\n", f"{60e-9:.10e}\n", 1))
    with pytest.raises(DataError, match="one positive value"):
        plot_datasheet.trim_series(path)


def test_trim_missing_record_fails(tmp_path):
    with pytest.raises(DataError, match="no such data file"):
        plot_datasheet.trim_series(tmp_path / "trim_sweep.dat")


# --------------------------------------------------------------------------
# Source of the core
# --------------------------------------------------------------------------

def test_core_source(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plot_datasheet.core_source(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plot_datasheet.core_source(tmp_path) == "schematic"


def test_core_source_without_cells_fails(tmp_path):
    with pytest.raises(DataError, match="no cells file"):
        plot_datasheet.core_source(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* level_shift\n")
    with pytest.raises(DataError, match="cannot tell"):
        plot_datasheet.core_source(tmp_path)


@pytest.mark.parametrize("first, second", [(EXTRACTED, SCHEMATIC), (SCHEMATIC, EXTRACTED)])
def test_mixed_sources_fail_in_either_order(tmp_path, first, second):
    folders = [tmp_path / "a", tmp_path / "b"]
    for folder, cells in zip(folders, (first, second)):
        folder.mkdir()
        (folder / "cells.spice").write_text(cells)
    with pytest.raises(DataError, match="mix sources"):
        plot_datasheet.one_source(folders)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

PLOTS = ("datasheet_full_well.png", "datasheet_bias.png", "datasheet_wake.png", "datasheet_trim.png")


def test_main_writes_four_plots(tmp_path):
    run = make_run(tmp_path / "run", corners=("typical", "fast"))
    out = tmp_path / "plots"
    assert plot_datasheet.main([str(run), "--out", str(out), "--corners", "typical,fast"]) == 0
    for name in PLOTS:
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert b"plot_datasheet.py" in data


def test_main_names_the_schematic(tmp_path, monkeypatch):
    run = make_run(tmp_path / "run", cells=SCHEMATIC)
    titles = []
    monkeypatch.setattr(plot_datasheet, "save", lambda figure, path: titles.append(
        figure.axes[0].get_title()))
    assert plot_datasheet.main([str(run), "--out", str(tmp_path / "plots"), "--corners", "typical"]) == 0
    assert len(titles) == len(PLOTS)
    assert all("schematic" in title and "extracted" not in title for title in titles)


def test_main_missing_trim_sweep_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    shutil.rmtree(run / "trim_sweep")
    assert plot_datasheet.main([str(run), "--out", str(tmp_path / "plots"), "--corners", "typical"]) == 1
    assert "no run of trim_sweep at typical" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_main_missing_corner_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", corners=("typical",))
    assert plot_datasheet.main([str(run), "--out", str(tmp_path / "plots")]) == 1
    assert "no run of full_well at slow" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_main_dead_bias_sweep_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", bias="bias_sweep_dead.dat")
    assert plot_datasheet.main([str(run), "--out", str(tmp_path / "plots"), "--corners", "typical"]) == 1
    assert "does not carry" in capsys.readouterr().err
