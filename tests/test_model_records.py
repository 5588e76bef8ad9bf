# ==============================================================================
# test_model_records.py : tests of the model's long records
# ==============================================================================

import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_records as records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
PARAMS = CASES / "parameters.json"


def read(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def test_every_record_names_its_generator_and_run(tmp_path, capsys):
    assert records.main(["all", "--params", str(PARAMS), "--out", str(tmp_path)]) == 0
    for name in ("model_linearity", "model_noise", "model_temperature", "model_low_shunt"):
        first, rows = read(tmp_path / f"{name}.csv")
        assert first.startswith("# scripts/model_records.py")
        assert str(PARAMS) in first and "typical" in first
        assert rows
    assert (tmp_path / "model_linearity.png").stat().st_size > 0
    assert (tmp_path / "model_temperature.png").stat().st_size > 0
    assert "inl_pct = " in capsys.readouterr().out


def test_linearity_record(tmp_path):
    records.main(["linearity", "--params", str(PARAMS), "--out", str(tmp_path)])
    _, rows = read(tmp_path / "model_linearity.csv")
    assert len(rows) >= 200
    assert float(rows[0]["current_na"]) == 5 and float(rows[-1]["current_na"]) == 220
    at_100 = next(row for row in rows if float(row["current_na"]) == 100)
    # 100 nA for 8 us on 1.5 pF
    assert float(at_100["output_step_v"]) == pytest.approx(0.533333, rel=1e-5)


def test_temperature_record(tmp_path):
    records.main(["temperature", "--params", str(PARAMS), "--out", str(tmp_path)])
    _, rows = read(tmp_path / "model_temperature.csv")
    assert [float(row["temp_c"]) for row in (rows[0], rows[-1])] == [-20, 85]
    assert float(rows[-1]["bias_10na_mv"]) == pytest.approx(-1.2 * 358.15 / 300.15, rel=1e-5)


def test_low_shunt_record(tmp_path):
    records.main(["low-shunt", "--params", str(PARAMS), "--out", str(tmp_path)])
    _, rows = read(tmp_path / "model_low_shunt.csv")
    # I + V_det / R_sh with -1.2 mV over 250 kOhm
    assert [float(row["efficiency_pct"]) for row in rows] == pytest.approx([52.0, 95.2], rel=1e-5)
    assert float(rows[0]["bias_mv"]) == pytest.approx(-1.2, rel=1e-5)


def test_noise_record_keeps_out_the_reset_noise(tmp_path):
    records.main(["noise", "--params", str(PARAMS), "--out", str(tmp_path)])
    first, rows = read(tmp_path / "model_noise.csv")
    assert "5 nA and 85 C" in first
    terms = {row["term"]: row for row in rows}
    assert terms["ktc"]["kept"].startswith("no")
    assert float(terms["two-sample total"]["electrons_rms"]) == pytest.approx(
        float(terms["mirror"]["electrons_rms"]), rel=1e-5)


def test_garbled_parameters_write_nothing(tmp_path, capsys):
    assert records.main(["all", "--params", str(CASES / "parameters_garbled.json"), "--out", str(tmp_path)]) == 1
    assert "not JSON" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
