# ==========================================================================
# test_measure.py : known-answer tests of the bench figures
# ==========================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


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
                         "--name", "wake_us", "--expect", "100e-9", "--within", "0.05"]) == 0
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
                             "--signal", "i", "--name", "worst_us", "--expect", "1", "--within", "0.05"]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(figures["worst_us"]) == pytest.approx(30.0, abs=0.02)
        assert sorted(float(figures[key]) for key in ("a_us", "b_us")) == pytest.approx([10.0, 30.0], abs=0.02)


def test_settle_window_ends_at_stop(tmp_path, capsys):
    # a later disturbance after the window must not count
    time = np.linspace(0, 100e-6, 10001)
    signal = np.where(time < 20e-6, 0.2, 1.0)
    signal[time > 70e-6] = 3.0
    path = write_table(tmp_path / "s.dat", ["time", "i"], np.column_stack([time, signal]))
    final = ["--expect", "1", "--within", "0.05"]
    assert measure.main(["settle", "--record", "s", path, "10e-6", "60e-6", "--signal", "i", "--name", "s_us"] + final) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(10.0, abs=0.02)
    assert measure.main(["settle", "--record", "s", path, "10e-6", "200e-6", "--signal", "i", "--name", "s_us"] + final) == 1


def test_settle_command_rejects_garbled_start(tmp_path, capsys):
    path = write_table(tmp_path / "w.dat", ["time", "i"], [[0, 1], [1, 1]])
    assert measure.main(["settle", "--record", "w", path, "soon", "1", "--signal", "i", "--name", "x",
                         "--expect", "1", "--within", "0.05"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_expected_window_bounds():
    assert measure.expected_window(100e-9, within=0.05) == pytest.approx((95e-9, 105e-9), rel=1e-12)
    assert measure.expected_window(1e-6, factor=2) == pytest.approx((0.5e-6, 2e-6), rel=1e-12)
    assert measure.expected_window(-1.0, within=0.1) == pytest.approx((-1.1, -0.9), rel=1e-12)
    for expect, within, factor in ((0.0, 0.05, None), (1.0, None, None), (1.0, 0.05, 2.0),
                                   (1.0, 1.5, None), (1.0, None, 0.5)):
        with pytest.raises(measure.DataError):
            measure.expected_window(expect, within=within, factor=factor)


def test_settle_must_hold_before_the_end():
    # settles at tau ln(100) = 9.21 us and then holds for 30.8 us
    tau = 2e-6
    time = np.linspace(0, 40e-6, 40001)
    signal = 1 - np.exp(-time / tau)
    settle = measure.settle_time(time, signal, 0.0, 0.01, final=1.0, hold=30e-6)
    assert settle == pytest.approx(tau * math.log(100), rel=1e-3)
    with pytest.raises(measure.DataError, match="hold"):
        measure.settle_time(time, signal, 0.0, 0.01, final=1.0, hold=31e-6)


def settle_record(tmp_path, name, signal_of_time):
    time = np.linspace(0, 180e-6, 9001)
    return write_table(tmp_path / name, ["time", "imirror"], np.column_stack([time, signal_of_time(time)]))


WAKE = ["--signal", "imirror", "--name", "wake_us", "--expect", "100e-9", "--within", "0.05"]


def assert_no_figure(status, capsys, reason=""):
    """A dead, stuck or unsettled circuit is a result: status 0, one line that
    gives the reason, and no figure, so that the bench's row fails."""
    out = capsys.readouterr().out
    assert status == 0
    assert " = " not in out
    assert out.startswith("measure.py: no figure:")
    assert reason in out


def test_settle_rejects_a_dead_record(tmp_path, capsys):
    path = settle_record(tmp_path, "dead.dat", lambda time: 0 * time)
    assert_no_figure(measure.main(["settle", "--record", "wake", path, "5e-6", "180e-6"] + WAKE), capsys, "outside")


def test_settle_rejects_a_stuck_record(tmp_path, capsys):
    # settled within 1 us, but at the preset's current rather than the photocurrent
    path = settle_record(tmp_path, "stuck.dat", lambda time: np.where(time < 6e-6, 1e-9, 5.37e-9))
    assert_no_figure(measure.main(["settle", "--record", "wake", path, "5e-6", "180e-6"] + WAKE), capsys, "5.37e-09")


def test_settle_rejects_a_record_that_never_settles(tmp_path, capsys):
    # rings by 3 % about 100 nA to the end, and ends on the right value
    path = settle_record(tmp_path, "ringing.dat",
                         lambda time: 100e-9 * (1 + 0.03 * np.sin(2 * np.pi * time / 9e-6)))
    assert_no_figure(measure.main(["settle", "--record", "wake", path, "5e-6", "180e-6"] + WAKE), capsys, "settle")


def test_settle_rejects_a_band_entered_at_the_end(tmp_path, capsys):
    # a slow ramp reaches 100 nA only at the stop, so it never shows that it holds
    path = settle_record(tmp_path, "ramp.dat", lambda time: 100e-9 * time / 180e-6)
    assert_no_figure(measure.main(["settle", "--record", "wake", path, "5e-6", "180e-6"] + WAKE), capsys)


@pytest.mark.parametrize("final, passes", [(0.77e-6, True), (1.32e-6, True), (0.45e-6, False),
                                           (2.1e-6, False), (2e-12, False)])
def test_settle_within_a_factor_of_the_design_current(tmp_path, capsys, final, passes):
    time = np.linspace(0, 60e-6, 6001)
    signal = np.where(time < 3e-6, 0.0, final)
    path = write_table(tmp_path / "startup.dat", ["time", "iprobe"], np.column_stack([time, signal]))
    status = measure.main(["settle", "--record", "startup_us", path, "0", "60e-6", "--signal", "iprobe",
                           "--name", "startup_us", "--expect", "1e-6", "--factor", "2"])
    if passes:
        assert status == 0
        assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(3.0, abs=0.02)
    else:
        assert_no_figure(status, capsys, "outside")


def test_settle_command_needs_its_expected_value(tmp_path):
    path = write_table(tmp_path / "w.dat", ["time", "i"], [[0, 1], [1, 1]])
    base = ["settle", "--record", "w", path, "0", "1", "--signal", "i", "--name", "x"]
    for extra in ([], ["--expect", "1"], ["--within", "0.05"], ["--expect", "1", "--within", "0.05", "--factor", "2"],
                  ["--expect", "soon", "--within", "0.05"]):
        with pytest.raises(SystemExit) as stop:
            measure.main(base + extra)
        assert stop.value.code != 0


# --------------------------------------------------------------------------
# Frame records
# --------------------------------------------------------------------------

FRAME_COLUMNS = ["time", "v(out)", "v(rst)", "v(sel)", "i(vcapb)", "iph"]


def pwl(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def frame_columns(iph=100e-9, cint=1.5e-12, reset_current=None, end=20e-6):
    """An ideal frame: rst falls at 10 us and sel at 18 us, both over 1 ns,
    and the current integrates from the middle of one edge to the middle
    of the other, onto a 0.7 V reset level. The output follows the
    capacitor with an 80 ns lag, as the column buffer does, so it is 1 %
    short at the fall of sel and settled at the end."""
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    reset = pwl(time, [(0, 1.2), (10e-6, 1.2), (10.001e-6, 0.0), (30e-6, 0.0)])
    select = pwl(time, [(0, 0.0), (1e-6, 0.0), (1.001e-6, 1.2), (18e-6, 1.2), (18.001e-6, 0.0), (30e-6, 0.0)])
    start, sample = 10.0005e-6, 18.0005e-6
    held = reset_current if reset_current is not None else iph
    current = np.where(time < start, held, np.where(time < sample, held, 0.0))
    capacitor = held * np.clip(time - start, 0, sample - start) / cint
    lagged = np.empty_like(capacitor)
    lagged[0] = capacitor[0]
    for k in range(1, time.size):
        lagged[k] = lagged[k - 1] + (capacitor[k] - lagged[k - 1]) * (time[k] - time[k - 1]) / 80e-9
    output = 0.7 + lagged
    return {"time": time, "v(out)": output, "v(rst)": reset, "v(sel)": select,
            "i(vcapb)": current, "iph": np.full_like(time, iph)}


def write_frame(path, columns, names=FRAME_COLUMNS):
    return write_table(path, names, np.column_stack([columns[name] for name in names]))


def test_falling_edge_is_read_in_the_middle_of_the_swing():
    time = np.linspace(0, 20e-6, 200001)
    signal = pwl(time, [(0, 1.08), (5e-6, 1.08), (5.001e-6, 0), (8e-6, 0), (8.001e-6, 1.08),
                        (12e-6, 1.08), (12.001e-6, 0), (20e-6, 0)])
    assert measure.falling_edge(time, signal) == pytest.approx(5.0005e-6, abs=1e-12)
    assert measure.falling_edge(time, signal, after=6e-6) == pytest.approx(12.0005e-6, abs=1e-12)
    with pytest.raises(measure.DataError, match="no falling edge"):
        measure.falling_edge(time, signal, after=13e-6)
    with pytest.raises(measure.DataError, match="no falling edge"):
        measure.falling_edge(time, 1.08 * time / 20e-6)
    with pytest.raises(measure.DataError, match="never switches"):
        measure.falling_edge(time, np.full_like(time, 1.2))


def test_integral_reads_partial_windows():
    time = np.array([0.0, 1.0, 2.0, 4.0, 10.0])
    assert measure.integral(time, np.full(5, 2.0), 1.25, 3.5) == pytest.approx(4.5, rel=1e-12)
    assert measure.integral(time, time, 0.5, 3.0) == pytest.approx((9 - 0.25) / 2, rel=1e-12)
    assert measure.average(time, time, 2.0, 10.0) == pytest.approx(6.0, rel=1e-12)
    with pytest.raises(measure.DataError, match="not inside"):
        measure.integral(time, time, 3.0, 11.0)
    with pytest.raises(measure.DataError, match="not inside"):
        measure.integral(time, time, 3.0, 2.0)


def test_window_runs_from_the_reset_edge_to_the_held_output():
    columns = frame_columns()
    window = measure.integration_window(*(columns[name] for name in FRAME_COLUMNS[:5]))
    assert window["start"] == pytest.approx(10.0005e-6, abs=1e-12)
    assert window["sample"] == pytest.approx(18.0005e-6, abs=1e-12)
    assert window["end"] == pytest.approx(20e-6, abs=1e-15)
    # a start 100 ns after the edge would read 1.25 % low
    assert window["step"] == pytest.approx(100e-9 * 8e-6 / 1.5e-12, rel=1e-4)
    assert window["charge"] == pytest.approx(100e-9 * 8e-6, rel=1e-4)


def test_frame_command_known_answer(tmp_path, capsys):
    path = write_frame(tmp_path / "frame.dat", frame_columns())
    assert measure.main(["frame", path, "--within", "0.1"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["transimpedance_mohm"]) == pytest.approx(8e-6 / 1.5e-12 / 1e6, rel=1e-4)
    assert float(figures["swing_v"]) == pytest.approx(0.53333, rel=1e-4)


def test_frame_command_rejects_swapped_edges(tmp_path, capsys):
    columns = frame_columns()
    columns["v(rst)"], columns["v(sel)"] = columns["v(sel)"], columns["v(rst)"]
    path = write_frame(tmp_path / "swapped.dat", columns)
    assert measure.main(["frame", path, "--within", "0.1"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "sel has no falling edge" in err


def test_frame_command_rejects_a_dead_record(tmp_path, capsys):
    columns = frame_columns()
    columns["i(vcapb)"] = np.zeros_like(columns["time"])
    columns["v(out)"] = np.zeros_like(columns["time"])
    path = write_frame(tmp_path / "dead.dat", columns)
    assert_no_figure(measure.main(["frame", path, "--within", "0.1"]), capsys, "mirrored current")


def test_frame_command_rejects_a_stuck_record(tmp_path, capsys):
    path = write_frame(tmp_path / "stuck.dat", frame_columns(reset_current=5.37e-9))
    assert_no_figure(measure.main(["frame", path, "--within", "0.1"]), capsys, "5.37e-09")


def test_frame_command_rejects_a_falling_output(tmp_path, capsys):
    columns = frame_columns()
    columns["v(out)"] = 1.4 - columns["v(out)"]
    path = write_frame(tmp_path / "falling.dat", columns)
    assert_no_figure(measure.main(["frame", path, "--within", "0.1"]), capsys, "not both positive")


def test_frame_command_rejects_a_record_cut_before_the_sample(tmp_path, capsys):
    path = write_frame(tmp_path / "short.dat", frame_columns(end=17e-6))
    assert measure.main(["frame", path, "--within", "0.1"]) == 1
    assert "sel has no falling edge" in capsys.readouterr().err


def test_frame_command_rejects_a_missing_or_varying_photocurrent(tmp_path, capsys):
    columns = frame_columns()
    path = write_frame(tmp_path / "nophoto.dat", columns, FRAME_COLUMNS[:5])
    assert measure.main(["frame", path, "--within", "0.1"]) == 1
    assert "no column 'iph'" in capsys.readouterr().err
    columns["iph"][-1] = 2e-7
    path = write_frame(tmp_path / "varying.dat", columns)
    assert measure.main(["frame", path, "--within", "0.1"]) == 1
    assert "iph is not one positive value" in capsys.readouterr().err


def test_frames_command_known_answer_in_either_order(tmp_path, capsys):
    # the middle frame's capacitor is 2 % small, so its step sits 1 % of full scale above the line
    paths = [write_frame(tmp_path / "low.dat", frame_columns(iph=10e-9)),
             write_frame(tmp_path / "middle.dat", frame_columns(iph=100e-9, cint=1.5e-12 / 1.02)),
             write_frame(tmp_path / "high.dat", frame_columns(iph=200e-9))]
    for order in (paths, paths[::-1]):
        assert measure.main(["frames", "--within", "0.1"] + order) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(figures["inl_pct"]) == pytest.approx(1.0, rel=1e-3)
        assert float(figures["capacity_e"]) == pytest.approx(200e-9 * 8e-6 / measure.ELECTRON, rel=1e-4)


def test_frames_command_rejects_dead_missing_or_repeated_records(tmp_path, capsys):
    good = [write_frame(tmp_path / f"good{k}.dat", frame_columns(iph=current))
            for k, current in enumerate((5e-9, 100e-9, 220e-9))]
    dead_columns = frame_columns(iph=50e-9)
    dead_columns["i(vcapb)"] = np.zeros_like(dead_columns["time"])
    dead = write_frame(tmp_path / "dead.dat", dead_columns)
    assert_no_figure(measure.main(["frames", "--within", "0.1"] + good + [dead]), capsys, "mirrored current")
    assert measure.main(["frames", "--within", "0.1"] + good + [str(tmp_path / "absent.dat")]) == 1
    assert "no such data file" in capsys.readouterr().err
    assert measure.main(["frames", "--within", "0.1"] + good + good[:1]) == 1
    assert "repeat" in capsys.readouterr().err
    assert capsys.readouterr().out == ""


# --------------------------------------------------------------------------
# Frames ended by the sequencer's sample strobe
# --------------------------------------------------------------------------

STROBED_COLUMNS = FRAME_COLUMNS + ["v(pd)", "v(sample)"]


def strobed_columns(iph=100e-9, cint=1.5e-12, wake=0.5e-6, strobe=19e-6, tail=21e-6):
    """An ideal frame as above, with pd falling at wake and the one-cycle
    sample strobe rising at strobe. After the strobe, pd rises and the
    output is parked at 0 V, as the column buffer is in power-down."""
    columns = frame_columns(iph=iph, cint=cint, end=tail)
    time = columns["time"]
    columns["v(pd)"] = pwl(time, [(0, 1.2), (wake, 1.2), (wake + 1e-9, 0.0), (strobe + 0.1e-6, 0.0),
                                  (strobe + 0.101e-6, 1.2), (tail, 1.2)])
    columns["v(sample)"] = pwl(time, [(0, 0.0), (strobe, 0.0), (strobe + 1e-9, 1.2), (strobe + 0.1e-6, 1.2),
                                      (strobe + 0.101e-6, 0.0), (tail, 0.0)])
    parked = time > strobe + 0.11e-6
    columns["v(out)"] = np.where(parked, 0.0, columns["v(out)"])
    return columns


def joined(*frames):
    """Frames one after the other on one time axis."""
    names = list(frames[0])
    offset, parts = 0.0, {name: [] for name in names}
    for frame in frames:
        for name in names:
            values = frame[name] + offset if name == "time" else frame[name]
            parts[name].append(values if offset == 0.0 else values[1:])
        offset += frame["time"][-1]
    return {name: np.concatenate(parts[name]) for name in names}


def test_strobed_frame_reads_the_output_at_the_strobe(tmp_path, capsys):
    path = write_frame(tmp_path / "frame.dat", strobed_columns(), STROBED_COLUMNS)
    assert measure.main(["frame", path, "--within", "0.1", "--strobe"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["transimpedance_mohm"]) == pytest.approx(8e-6 / 1.5e-12 / 1e6, rel=1e-4)
    # without the strobe the parked output at the end of the record is read
    assert_no_figure(measure.main(["frame", path, "--within", "0.1"]), capsys, "not both positive")


def test_strobed_frames_split_one_record_in_either_order(tmp_path, capsys):
    # the middle frame's capacitor is 2 % small, so its step sits 1 % of full scale above the line
    frames = [strobed_columns(iph=10e-9), strobed_columns(iph=100e-9, cint=1.5e-12 / 1.02),
              strobed_columns(iph=200e-9)]
    for order in (frames, frames[::-1]):
        path = write_frame(tmp_path / "frames.dat", joined(*order), STROBED_COLUMNS)
        assert measure.main(["frames", "--within", "0.1", "--strobe", path]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(figures["inl_pct"]) == pytest.approx(1.0, rel=1e-3)
        assert float(figures["capacity_e"]) == pytest.approx(200e-9 * 8e-6 / measure.ELECTRON, rel=1e-4)


def test_strobed_frames_must_number_the_starts(tmp_path, capsys):
    frames = [strobed_columns(iph=10e-9), strobed_columns(iph=100e-9), strobed_columns(iph=200e-9)]
    path = write_frame(tmp_path / "frames.dat", joined(*frames), STROBED_COLUMNS)
    assert measure.main(["frames", "--within", "0.1", "--strobe", "--count", "3", path]) == 0
    assert "inl_pct = " in capsys.readouterr().out
    # a frame lost from the middle of the record
    path = write_frame(tmp_path / "lost.dat", joined(frames[0], frames[2]), STROBED_COLUMNS)
    assert_no_figure(measure.main(["frames", "--within", "0.1", "--strobe", "--count", "3", path]),
                     capsys, "2 frames were read, 3 were started")
    assert_no_figure(measure.main(["frames", "--within", "0.1", "--strobe", "--count", "2", str(tmp_path / "frames.dat")]),
                     capsys, "3 frames were read, 2 were started")


def test_strobed_frame_count_must_be_one_for_the_frame_command(tmp_path, capsys):
    path = write_frame(tmp_path / "two.dat", joined(strobed_columns(), strobed_columns()), STROBED_COLUMNS)
    assert measure.main(["frame", path, "--within", "0.1", "--strobe"]) == 1
    assert "2 frames, expected one" in capsys.readouterr().err


def test_strobed_frame_rejects_a_sequencer_that_never_samples(tmp_path, capsys):
    columns = strobed_columns()
    columns["v(sample)"] = np.zeros_like(columns["time"])
    path = write_frame(tmp_path / "nostrobe.dat", columns, STROBED_COLUMNS)
    assert_no_figure(measure.main(["frame", path, "--within", "0.1", "--strobe"]), capsys, "never rises")


def test_strobed_frame_rejects_a_channel_never_woken(tmp_path, capsys):
    columns = strobed_columns()
    columns["v(pd)"] = np.full_like(columns["time"], 1.2)
    path = write_frame(tmp_path / "asleep.dat", columns, STROBED_COLUMNS)
    assert_no_figure(measure.main(["frame", path, "--within", "0.1", "--strobe"]), capsys, "pd never fell")


def test_strobed_frame_needs_its_strobe_column(tmp_path, capsys):
    path = write_frame(tmp_path / "frame.dat", strobed_columns(), STROBED_COLUMNS[:-1])
    assert measure.main(["frame", path, "--within", "0.1", "--strobe"]) == 1
    assert "no column 'v(sample)'" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Power
# --------------------------------------------------------------------------

POWER_COLUMNS = ["time", "i_total", "p_supply", "v(pd)", "v(rst)", "v(sel)", "i(vcapb)", "iph"]
POWER_SLEEPS = ["--sleep", "pd_before_na", "20e-6", "40e-6", "--sleep", "pd_after_na", "245e-6", "265e-6"]


def power_record(path, before=5e-9, after=7e-9, mirrored=200e-9):
    """Sleep to 40 us and again from 225 us, rst falls at 215 us and sel at
    223 us. Power is 60 uW in reset, 40 uW while integrating and 20 uW in
    the sample phase."""
    time = np.linspace(0, 265e-6, 26501)
    edge = 1e-9
    powerdown = pwl(time, [(0, 1.2), (40e-6, 1.2), (40e-6 + edge, 0), (225e-6, 0), (225e-6 + edge, 1.2), (1, 1.2)])
    reset = pwl(time, [(0, 1.2), (215e-6, 1.2), (215e-6 + edge, 0), (225e-6, 0), (225e-6 + edge, 1.2), (1, 1.2)])
    select = pwl(time, [(0, 0), (40e-6, 0), (40e-6 + edge, 1.2), (223e-6, 1.2), (223e-6 + edge, 0), (1, 0)])
    supply = np.where(time < 40.5e-6, before, np.where(time < 224.5e-6, 20e-6, after))
    power = np.where(time < 215e-6, 60e-6, np.where(time < 223e-6, 40e-6, 20e-6))
    columns = [time, supply, power, powerdown, reset, select, np.full_like(time, mirrored), np.full_like(time, 200e-9)]
    return write_table(path, POWER_COLUMNS, np.column_stack(columns))


def test_power_command_takes_the_worst_sleep_in_either_order(tmp_path, capsys):
    for before, after in ((5e-9, 7e-9), (7e-9, 5e-9)):
        path = power_record(tmp_path / "power.dat", before, after)
        assert measure.main(["power", path, "--within", "0.1"] + POWER_SLEEPS) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(figures["pd_before_na"]) == pytest.approx(before * 1e9, rel=1e-6)
        assert float(figures["pd_after_na"]) == pytest.approx(after * 1e9, rel=1e-6)
        assert float(figures["pd_current_na"]) == pytest.approx(7.0, rel=1e-6)
        assert float(figures["active_uw"]) == pytest.approx(40.0, rel=1e-3)


def test_power_command_rejects_a_dead_channel(tmp_path, capsys):
    path = power_record(tmp_path / "power.dat", mirrored=0.0)
    assert_no_figure(measure.main(["power", path, "--within", "0.1"] + POWER_SLEEPS), capsys, "mirrored current")


def test_power_command_rejects_a_sleep_window_outside_power_down(tmp_path, capsys):
    path = power_record(tmp_path / "power.dat")
    assert measure.main(["power", path, "--within", "0.1", "--sleep", "pd_after_na", "220e-6", "240e-6"]) == 1
    assert "pd is not asserted" in capsys.readouterr().err
    assert measure.main(["power", path, "--within", "0.1", "--sleep", "pd_after_na", "245e-6", "300e-6"]) == 1
    assert "not inside" in capsys.readouterr().err
    assert measure.main(["power", path, "--within", "0.1", "--sleep", "pd_after_na", "late", "265e-6"]) == 1
    assert "not a number" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Known-answer deck
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ideal_records(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("ideal_frame")
    # an empty init folder keeps any user .spiceinit out of the run
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([ngspice, "-b", str(CASES / "ideal_frame.sp")], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [str(folder / f"ideal_frame_{k}.dat") for k in range(3)]


def test_ideal_frame_gives_t_over_c(ideal_records, capsys):
    for path in ideal_records:
        assert measure.main(["frame", path, "--within", "0.01"]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(figures["transimpedance_mohm"]) == pytest.approx(8e-6 / 1.5e-12 / 1e6, rel=1e-3)
        window = measure.read_frame(path, 0.01)
        assert window["charge"] == pytest.approx(window["iph"] * 8e-6, rel=1e-3)


def test_ideal_frames_give_capacity_and_no_inl(ideal_records, capsys):
    assert measure.main(["frames", "--within", "0.01"] + ideal_records) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["capacity_e"]) == pytest.approx(220e-9 * 8e-6 / measure.ELECTRON, rel=1e-3)
    assert float(figures["inl_pct"]) == pytest.approx(0.0, abs=1e-3)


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
    assert measure.main(["frame", str(tmp_path / "absent.dat"), "--within", "0.1"]) == 1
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
    path = write_frame(tmp_path / "frame.dat", frame_columns(), FRAME_COLUMNS[:3] + FRAME_COLUMNS[4:])
    assert measure.main(["frame", path, "--within", "0.1"]) == 1
    assert "no column 'v(sel)'" in capsys.readouterr().err


def test_noise_without_temperature_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    spectrum = write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [[1, 1e-9], [2, 1e-9]])
    cint = write_table(tmp_path / "cint.dat", ["index", "cint", "buffer_noise_v"], [[0, 1.5e-12, 1e-5]])
    assert measure.main(["noise", spectrum, "--gain", "1e6", "--tint", "8e-6", "--cint-file", cint]) == 1
    assert "no temperature" in capsys.readouterr().err
