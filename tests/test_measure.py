# ==========================================================================
# test_measure.py : known-answer tests of the bench figures
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# --------------------------------------------------------------------------
# Linearity
# --------------------------------------------------------------------------

def test_inl_of_straight_line_is_zero():
    current = np.array([5, 50, 100, 220]) * 1e-9
    assert measure.endpoint_inl(current, 5.2e6 * current) == pytest.approx(0, abs=1e-9)


def test_inl_known_bow():
    # one point 10 mV above the end-point line, full scale 1.0 V
    current = np.array([0.0, 1.0, 2.0])
    output = np.array([0.0, 0.51, 1.0])
    assert measure.endpoint_inl(current, output) == pytest.approx(1.0, rel=1e-9)


def test_inl_uses_the_worst_point_in_either_order():
    current = np.array([0.0, 1.0, 2.0, 3.0])
    low_first = np.array([0.0, 0.32, 0.69, 1.0])     # +0.0133 then +0.0233
    high_first = np.array([0.0, 0.356, 0.657, 1.0])  # +0.0227 then -0.0097
    assert measure.endpoint_inl(current, low_first) == pytest.approx(2.3333, rel=1e-3)
    assert measure.endpoint_inl(current, high_first) == pytest.approx(2.2667, rel=1e-3)
    # shuffled points give the same answer
    order = np.array([2, 0, 3, 1])
    assert measure.endpoint_inl(current[order], low_first[order]) == pytest.approx(2.3333, rel=1e-3)


def test_inl_is_relative_to_full_scale():
    current = np.array([0.0, 1.0, 2.0])
    assert measure.endpoint_inl(current, [0, 1.02, 2.0]) == pytest.approx(1.0, rel=1e-9)


def test_inl_rejects_too_few_points():
    with pytest.raises(measure.DataError):
        measure.endpoint_inl([1.0, 2.0], [1.0, 2.0])


def test_linearity_command(tmp_path, capsys):
    path = write_table(tmp_path / "linearity.dat", ["iph", "vstep", "qint"],
                       [[5e-9, 0.026, 4e-14], [100e-9, 0.53, 8e-13], [220e-9, 1.144, 1.76e-12]])
    assert measure.main(["linearity", path]) == 0
    out = capsys.readouterr().out
    assert "capacity_e = 1.09851e+07" in out
    assert "inl_pct = " in out


# --------------------------------------------------------------------------
# Settling
# --------------------------------------------------------------------------

def test_settle_of_exponential():
    # 1 - exp(-t/tau) enters the 1 % band at tau ln(100)
    tau = 2e-6
    time = np.linspace(0, 40e-6, 40001)
    signal = 1 - np.exp(-time / tau)
    settle = measure.settle_time(time, signal, 0.0, 0.01, final=1.0)
    assert settle == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_counts_from_start_and_sees_overshoot():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where(time < 3e-6, 0.0, 1.0)
    signal[(time > 6e-6) & (time < 6.5e-6)] = 1.05   # late excursion above the band
    settle = measure.settle_time(time, signal, 1e-6, 0.01)
    assert settle == pytest.approx(5.5e-6, abs=2e-9)


def test_settle_of_falling_signal():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    signal = 1 + 4 * np.exp(-time / tau)
    settle = measure.settle_time(time, signal, 0.0, 0.01, final=1.0)
    assert settle == pytest.approx(tau * math.log(400), rel=1e-3)


def test_settle_fails_when_never_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.DataError):
        measure.settle_time(time, np.arange(1, 12) % 2 + 1.0, 0.0, 0.01, final=1.0)


def test_settle_command_prints_microseconds(tmp_path, capsys):
    time = np.linspace(0, 50e-6, 5001)
    signal = np.where(time < 20e-6, 1e-9, 1e-7)
    path = write_table(tmp_path / "wake.dat", ["time", "imir"], np.column_stack([time, signal]))
    assert measure.main(["settle", "--record", "wake", path, "5e-6", "50e-6", "--signal", "imir",
                         "--name", "wake_us"]) == 0
    line = capsys.readouterr().out.strip()
    name, value = line.split(" = ")
    assert name == "wake_us"
    assert float(value) == pytest.approx(15.0, abs=0.02)


def test_settle_command_takes_the_worst_record_in_either_order(tmp_path, capsys):
    time = np.linspace(0, 50e-6, 5001)
    slow = write_table(tmp_path / "slow.dat", ["time", "i"],
                       np.column_stack([time, np.where(time < 30e-6, 0.5, 1.0)]))
    fast = write_table(tmp_path / "fast.dat", ["time", "i"],
                       np.column_stack([time, np.where(time < 10e-6, 0.5, 1.0)]))
    for first, second in ((slow, fast), (fast, slow)):
        assert measure.main(["settle", "--record", "a_us", first, "0", "50e-6", "--record", "b_us", second, "0", "50e-6",
                             "--signal", "i", "--name", "worst_us"]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(figures["worst_us"]) == pytest.approx(30.0, abs=0.02)
        assert sorted(float(figures[key]) for key in ("a_us", "b_us")) == pytest.approx([10.0, 30.0], abs=0.02)


def test_settle_window_ends_at_stop(tmp_path, capsys):
    # a later disturbance after the window must not count
    time = np.linspace(0, 100e-6, 10001)
    signal = np.where(time < 20e-6, 0.2, 1.0)
    signal[time > 70e-6] = 3.0
    path = write_table(tmp_path / "s.dat", ["time", "i"], np.column_stack([time, signal]))
    assert measure.main(["settle", "--record", "s", path, "10e-6", "60e-6", "--signal", "i", "--name", "s_us"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(10.0, abs=0.02)
    assert measure.main(["settle", "--record", "s", path, "10e-6", "200e-6", "--signal", "i", "--name", "s_us"]) == 1


def test_settle_command_rejects_garbled_start(tmp_path, capsys):
    path = write_table(tmp_path / "w.dat", ["time", "i"], [[0, 1], [1, 1]])
    assert measure.main(["settle", "--record", "w", path, "soon", "1", "--signal", "i", "--name", "x"]) == 1
    assert "not a number" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------------

def test_white_shot_noise_gives_root_of_charge():
    # 2qI integrated for T gives I T / q electrons squared
    current, tint = 5e-9, 8e-6
    frequency = np.logspace(0, 9, 4000)
    psd = np.full_like(frequency, 2 * measure.ELECTRON * current)
    electrons = measure.integrator_noise_electrons(frequency, psd, tint)
    assert electrons == pytest.approx(math.sqrt(current * tint / measure.ELECTRON), rel=0.01)


def test_noise_scales_as_root_of_density():
    frequency = np.logspace(0, 9, 2000)
    psd = np.full_like(frequency, 1e-27)
    one = measure.integrator_noise_electrons(frequency, psd, 8e-6)
    four = measure.integrator_noise_electrons(frequency, 4 * psd, 8e-6)
    assert four == pytest.approx(2 * one, rel=1e-9)


def test_ktc_of_1p5_pf_at_85_c():
    assert measure.ktc_electrons(85.0, 1.5e-12) == pytest.approx(538.3, rel=2e-3)


def test_noise_command(tmp_path, capsys):
    frequency = np.logspace(0, 9, 2000)
    gain = 1e6
    density = np.full_like(frequency, gain * math.sqrt(2 * measure.ELECTRON * 5e-9))
    spectrum = write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"],
                           np.column_stack([frequency, density]))
    # 53.4 uV on the column line is 500 electrons on 1.5 pF
    cint = write_table(tmp_path / "cint.dat", ["index", "cint", "buffer_noise_v"],
                       [[0, 1.5e-12, 500 * measure.ELECTRON / 1.5e-12]])
    assert measure.main(["noise", spectrum, "--gain", "1e6", "--tint", "8e-6",
                         "--cint-file", cint, "--temp", "85"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["mirror_noise_e"]) == pytest.approx(500, rel=0.01)
    assert float(figures["ktc_noise_e"]) == pytest.approx(538.3, rel=2e-3)
    assert float(figures["buffer_noise_e"]) == pytest.approx(500, rel=1e-6)
    assert float(figures["read_noise_e"]) == pytest.approx(math.sqrt(2 * 500 ** 2 + 538.3 ** 2), rel=0.01)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["linearity", str(tmp_path / "absent.dat")]) == 1
    assert "no such data file" in capsys.readouterr().err


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("iph vstep qint\n1e-9 0.1 2e-15\n2e-9 oops 4e-15\n")
    with pytest.raises(measure.DataError, match="unparsed"):
        measure.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("iph vstep qint\n1e-9 0.1\n")
    with pytest.raises(measure.DataError, match="fields"):
        measure.read_table(str(path))


def test_missing_header_fails(tmp_path):
    path = tmp_path / "nohead.dat"
    path.write_text("1e-9 0.1 2e-15\n2e-9 0.2 4e-15\n")
    with pytest.raises(measure.DataError, match="header"):
        measure.read_table(str(path))


def test_missing_column_fails(tmp_path, capsys):
    path = write_table(tmp_path / "lin.dat", ["iph", "vstep"], [[1e-9, 0.1], [2e-9, 0.2], [3e-9, 0.3]])
    assert measure.main(["linearity", path]) == 1
    assert "no column 'qint'" in capsys.readouterr().err


def test_noise_without_temperature_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    spectrum = write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [[1, 1e-9], [2, 1e-9]])
    cint = write_table(tmp_path / "cint.dat", ["index", "cint", "buffer_noise_v"], [[0, 1.5e-12, 1e-5]])
    assert measure.main(["noise", spectrum, "--gain", "1e6", "--tint", "8e-6", "--cint-file", cint]) == 1
    assert "no temperature" in capsys.readouterr().err
