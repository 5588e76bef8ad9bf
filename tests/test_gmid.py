# ==============================================================================
# test_gmid.py : tests of the gm/ID table numerics
# ==============================================================================

import importlib.util
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

SLOPE_FACTOR = 1.35
THERMAL_VOLTAGE = 0.025852


def charge_based_curve(points=4000):
    """Ideal long-channel curve, IC = q^2 + q and Vgs = n UT (2 q + ln q)."""
    q = np.logspace(-4, 3, points)
    ic = q * q + q
    vgs = SLOPE_FACTOR * THERMAL_VOLTAGE * (2 * q + np.log(q)) + 0.6
    return vgs, ic


def curve_table(vgs, current):
    gm_id = gmid.gm_over_id(vgs, current)
    return {
        "vgs_v": vgs,
        "id_per_um": current,
        "gm_id": gm_id,
        "gm_gds": np.full_like(vgs, 100.0),
        "ft_hz": current * 1e12,
        "ic": gmid.inversion_coefficient(gm_id, current),
    }


# ------------------------------------------------------------------------------
# gm/ID from Id(Vgs)
# ------------------------------------------------------------------------------

def test_exponential_current_gives_inverse_slope():
    vgs = np.linspace(0.0, 0.4, 41)
    current = 1e-12 * np.exp(vgs / (SLOPE_FACTOR * THERMAL_VOLTAGE))
    result = gmid.gm_over_id(vgs, current)
    assert result == pytest.approx(np.full(vgs.size, 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE)), rel=1e-9)


def test_falling_current_gives_negative_gm_id():
    vgs = np.linspace(0.0, 0.4, 41)
    current = 1e-9 * np.exp(-vgs / 0.05)
    assert gmid.gm_over_id(vgs, current) == pytest.approx(np.full(vgs.size, -20.0), rel=1e-9)


def test_square_law_on_uneven_grid():
    vgs = np.sort(np.concatenate([np.linspace(1.0, 2.0, 60), np.linspace(1.013, 1.987, 37)]))
    current = 2e-5 * (vgs - 0.5) ** 2
    assert gmid.gm_over_id(vgs, current) == pytest.approx(2 / (vgs - 0.5), rel=2e-3)


@pytest.mark.parametrize("current", [
    [1e-9, 0.0, 1e-8, 1e-7],
    [1e-9, -1e-9, 1e-8, 1e-7],
    [1e-9, float("nan"), 1e-8, 1e-7],
])
def test_bad_current_is_refused(current):
    with pytest.raises(gmid.GmidError):
        gmid.gm_over_id([0.0, 0.1, 0.2, 0.3], current)


def test_unsorted_sweep_is_refused():
    with pytest.raises(gmid.GmidError):
        gmid.gm_over_id([0.0, 0.2, 0.1, 0.3], [1e-9, 2e-9, 3e-9, 4e-9])


# ------------------------------------------------------------------------------
# Peak and inversion coefficient
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([2.0, 3.0, 1.0], 1),
                                           ([3.0, 2.0, 1.0], 0), ([1.0, 2.0, 3.0], 2)])
def test_peak_picks_largest_in_either_order(values, index):
    assert gmid.weak_inversion_peak(values) == index


def test_inversion_coefficient_matches_charge_model():
    vgs, ic = charge_based_curve()
    current = 3e-8 * ic
    estimate = gmid.inversion_coefficient(gmid.gm_over_id(vgs, current), current)
    for target in (0.01, 0.3, 2.0, 10.0, 100.0):
        k = int(np.argmin(np.abs(ic - target)))
        assert estimate[k] == pytest.approx(ic[k], rel=0.01)


def test_inversion_coefficient_needs_moderate_inversion():
    vgs = np.linspace(0.0, 0.3, 31)
    current = 1e-12 * np.exp(vgs / 0.035)
    with pytest.raises(gmid.GmidError):
        gmid.inversion_coefficient(gmid.gm_over_id(vgs, current), current)


# ------------------------------------------------------------------------------
# Look-up
# ------------------------------------------------------------------------------

def test_lookup_at_half_peak():
    vgs, ic = charge_based_curve()
    table = {1.0: curve_table(vgs, 1e-8 * ic)}
    peak = 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    result = gmid.lookup(table, 1.0, peak / 2)
    assert result["vgs_v"] == pytest.approx(0.6 + 2 * SLOPE_FACTOR * THERMAL_VOLTAGE, abs=1e-3)
    assert result["ic"] == pytest.approx(2.0, rel=0.01)
    assert result["id_per_um"] == pytest.approx(2e-8, rel=0.01)


def test_lookup_between_lengths_interpolates_in_log_length():
    vgs, ic = charge_based_curve()
    short = curve_table(vgs, 1e-7 * ic)
    long = curve_table(vgs, 1e-9 * ic)
    target = 10.0
    at_short = gmid.lookup({1.0: short}, 1.0, target)["id_per_um"]
    at_long = gmid.lookup({100.0: long}, 100.0, target)["id_per_um"]
    middle = gmid.lookup({1.0: short, 100.0: long}, 10.0, target)["id_per_um"]
    assert middle == pytest.approx(math.sqrt(at_short * at_long), rel=1e-6)
    assert at_short == pytest.approx(100 * at_long, rel=1e-6)


@pytest.mark.parametrize("length, target", [(1.0, 60.0), (1.0, -5.0), (0.5, 10.0), (2.0, 10.0)])
def test_lookup_out_of_range_is_refused(length, target):
    vgs, ic = charge_based_curve()
    with pytest.raises(gmid.GmidError):
        gmid.lookup({1.0: curve_table(vgs, 1e-8 * ic)}, length, target)


# ------------------------------------------------------------------------------
# Tables and ngspice output
# ------------------------------------------------------------------------------

def synthetic_rows(length=1.0):
    vgs, ic = charge_based_curve(400)
    current = 1e-8 * ic
    gm_id = gmid.gm_over_id(vgs, current)
    ic_estimate = gmid.inversion_coefficient(gm_id, current)
    return [(length, vgs[k], 1.0, current[k], gm_id[k], 100.0, 1e9, ic_estimate[k]) for k in range(vgs.size)]


def test_table_round_trip_and_cli(tmp_path, capsys):
    gmid.write_table(tmp_path / "hv_nmos.csv", synthetic_rows())
    assert [p.name for p in tmp_path.iterdir()] == ["hv_nmos.csv"]
    code = gmid.main(["lookup", "hv_nmos", "--l", "1", "--gm-id", "14.33", "--table", str(tmp_path)])
    assert code == 0
    printed = dict(tuple(part.strip() for part in line.split("=")) for line in capsys.readouterr().out.splitlines())
    assert float(printed["ic"]) == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("text", [
    "",
    "l_um,vgs_v,vds_v,id_per_um,gm_id,gm_gds,ft_hz\n1,0,1,1e-9,25,100,1e6\n",
    "l_um,vgs_v,vds_v,id_per_um,gm_id,gm_gds,ft_hz,ic\n1,0,1,1e-9,25,100,1e6,0.1\n1,0.1,1,oops,25,100,1e6,0.1\n",
    "l_um,vgs_v,vds_v,id_per_um,gm_id,gm_gds,ft_hz,ic\n1,0,1,1e-9,25,100,1e6\n1,0.1,1,2e-9,25,100,1e6,0.1\n",
    "l_um,vgs_v,vds_v,id_per_um,gm_id,gm_gds,ft_hz,ic\n1,0,1,1e-9,25,100,1e6,0.1\n1,0,1,2e-9,25,100,1e6,0.1\n"
    "1,0.2,1,3e-9,25,100,1e6,0.1\n",
])
def test_garbled_table_fails_with_one_line(tmp_path, capsys, text):
    (tmp_path / "hv_pmos.csv").write_text(text)
    code = gmid.main(["lookup", "hv_pmos", "--l", "1", "--gm-id", "10", "--table", str(tmp_path)])
    assert code == 1
    error = capsys.readouterr().err
    assert error.startswith("gmid: error:") and error.count("\n") == 1


def test_missing_table_and_unknown_device_fail(tmp_path, capsys):
    assert gmid.main(["lookup", "hv_nmos", "--l", "1", "--gm-id", "10", "--table", str(tmp_path)]) == 1
    assert "table missing" in capsys.readouterr().err
    assert gmid.main(["lookup", "hv_jfet", "--l", "1", "--gm-id", "10", "--table", str(tmp_path)]) == 1
    assert "unknown device" in capsys.readouterr().err


def test_wrdata_parsing(tmp_path):
    names = ["@n.x1.n[ids]", "@n.x1.n[gm]"]
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep " + " ".join(names) + "\n" +
                    "".join(f" {0.1 * k:e} {1e-9 * (k + 1):e} {2e-8:e}\n" for k in range(5)))
    sweep, columns = gmid.parse_wrdata(good, names)
    assert sweep[-1] == pytest.approx(0.4)
    assert columns[names[0]][2] == pytest.approx(3e-9)

    swapped = tmp_path / "swapped.txt"
    swapped.write_text(good.read_text().replace("[ids] @n.x1.n[gm]", "[gm] @n.x1.n[ids]"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("2.000000e-08", "nan", 1))
    short = tmp_path / "short.txt"
    short.write_text("\n".join(good.read_text().splitlines()[:3]))
    for path in (swapped, garbled, short, tmp_path / "absent.txt"):
        with pytest.raises(gmid.GmidError):
            gmid.parse_wrdata(path, names)


def test_missing_kit_and_ngspice_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert gmid.main(["sweep", "--out", str(tmp_path / "out")]) == 1
    assert "kit file missing" in capsys.readouterr().err

    ngspice_dir = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for name in ("models/cornerMOShv.lib", "models/cornerMOSlv.lib") + tuple(f"osdi/{o}" for o in gmid.OSDI_FILES):
        (ngspice_dir / name).parent.mkdir(parents=True, exist_ok=True)
        (ngspice_dir / name).write_text("")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert gmid.main(["sweep", "--out", str(tmp_path / "out")]) == 1
    assert "ngspice not found" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------
# Real sweep
# ------------------------------------------------------------------------------

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


@pytest.mark.skipif(shutil.which("ngspice") is None or not KIT.is_dir(),
                    reason="needs ngspice and the IHP SG13G2 kit under PDK_ROOT")
def test_sweep_of_kit_models(tmp_path):
    assert gmid.main(["sweep", "--out", str(tmp_path)]) == 0
    table = gmid.read_table(tmp_path / "hv_nmos.csv")
    assert sorted(table) == [0.45, 1.0, 2.0, 4.0, 10.0]
    peak = table[10.0]["gm_id"].max()
    assert 20 < peak < 1 / THERMAL_VOLTAGE
    pmos = gmid.read_table(tmp_path / "hv_pmos.csv")
    assert np.all(pmos[1.0]["vgs_v"] <= 0) and np.all(pmos[1.0]["vds_v"] == -1.0)
