# ==============================================================================
# test_model_bench.py : known-answer tests of the model bench's measurements
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def table(name):
    return measure.read_table(str(CASES / name))


# ------------------------------------------------------------------------------
# Netlist and deck text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("20Meg", 20e6), ("8u", 8e-6), ("1.5e-12", 1.5e-12), ("100f", 100e-15),
                                         ("2p", 2e-12), ("10k", 1e4), ("3m", 3e-3), ("0.5pF", 0.5e-12)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1..5n", "n5"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


def test_wire_loads_of_the_channel_only():
    loads = bench.wire_loads((CASES / "channel.spice").read_text())
    # two capacitors on cap add, either node order, and other subcircuits are left out
    assert loads == pytest.approx({"det": 20e-15, "cap": 530e-15, "out": 1e-12})


def test_wire_load_between_signal_nets_fails():
    with pytest.raises(bench.BenchError, match="does not return"):
        bench.wire_loads((CASES / "channel_floating.spice").read_text())


def test_wire_loads_need_the_channel():
    with pytest.raises(bench.BenchError, match="no complete subcircuit"):
        bench.wire_loads(".subckt other a vss\nC1 a vss 1p\n.ends\n")


def test_frame_settings():
    settings = bench.frame_settings((CASES / "frame.sp").read_text())
    assert settings == pytest.approx({"current": 250e-9, "line": 4e-12})


def test_frame_settings_need_the_line():
    with pytest.raises(bench.BenchError, match="no line"):
        bench.frame_settings((CASES / "frame_no_line.sp").read_text())


def test_frame_deck_keeps_its_title_and_resolves_root():
    text = bench.frame_deck((CASES / "frame.sp").read_text(), "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "reduced frame testbench"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in text
    assert f".include {bench.ROOT}/cells/channel.spice" in text


def test_frame_deck_needs_a_title():
    with pytest.raises(bench.BenchError, match="title"):
        bench.frame_deck(".include x\n.end\n", "h", "n")


def test_fill_replaces_every_token():
    assert bench.fill("a @ONE@ b @TWO@ @ONE@", {"ONE": 1, "TWO": "x"}) == "a 1 b x 1"
    with pytest.raises(bench.BenchError, match="@TWO@"):
        bench.fill("a @ONE@ b @TWO@", {"ONE": 1})


def test_every_deck_template_is_filled_by_the_bench():
    # each token in the templates is one that the bench supplies
    supplied = {"HEADER", "NETLIST", "CAP_WIRE", "LINE_LOAD", "FRAME_CURRENT", "LEVEL_SWEEP", "HOLD_LEVEL",
                "OPTIONS", "LOOP_NODESET", "CONTROL", "BIAS_SWEEP", "MIRROR_SWEEP", "MIRROR_LEVELS", "CURRENT",
                "GN", "DET", "CURRENT_SWEEP", "GATE_SWEEP", "AC_LEVELS", "AC_FREQUENCY", "RST_WIRE", "SEL_WIRE",
                "EDGE_STEP", "EDGE_STOP", "RST_SOURCE", "SEL_SOURCE", "CAP_HOLD", "RECORD", "RECORD_VECTORS",
                "NOISE_TEMP", "NOISE_CURRENT", "NOISE_SWEEP", "NOISE_LEVEL", "NOISE_POINTS", "NOISE_START",
                "NOISE_STOP", "TRIM_CODES"}
    decks = sorted(bench.DECKS.glob("*.sp"))
    assert decks
    for deck in decks:
        text = deck.read_text()
        assert text.splitlines()[0].strip() and not text.startswith(("*", "."))
        bench.fill(text, {key: "x" for key in supplied})
    for control in sorted(bench.DECKS.glob("*.ctl")):
        bench.fill(control.read_text(), {key: "x" for key in supplied})


# ------------------------------------------------------------------------------
# Core block records
# ------------------------------------------------------------------------------

def test_closed_loop_points():
    points = bench.closed_loop(table("bias.dat"), [5e-9, 20e-9])
    assert points[5e-9] == pytest.approx((-1.22e-3, 0.38, 2.81), rel=1e-9)
    assert points[20e-9] == pytest.approx((-1.26e-3, 0.42, 2.77), rel=1e-9)


def test_closed_loop_of_a_dead_loop_fails():
    with pytest.raises(measure.NoFigure):
        bench.closed_loop(table("bias_dead.dat"), [10e-9])


def test_closed_loop_off_the_sweep_fails():
    with pytest.raises(bench.BenchError, match="not a point"):
        bench.closed_loop(table("bias.dat"), [7e-9])


def test_trim_table():
    trim = bench.trim_table([table("bias.dat")] * 3, (0, 16, 31), (5e-9, 20e-9))
    assert trim.codes == (0, 16, 31)
    assert np.array(trim.bias_v) == pytest.approx(np.array([(-1.22e-3, -1.26e-3)] * 3), rel=1e-9)


def test_trim_table_of_a_dead_loop_names_its_code():
    with pytest.raises(measure.NoFigure, match="code 16"):
        bench.trim_table([table("bias.dat"), table("bias_dead.dat"), table("bias.dat")], (0, 16, 31), (10e-9,))


def test_trim_table_needs_a_record_for_each_code():
    with pytest.raises(bench.BenchError, match="2 bias records for 3 codes"):
        bench.trim_table([table("bias.dat")] * 2, (0, 16, 31), (10e-9,))


def test_mirror_column():
    ratio = bench.mirror_column(table("mirror_0.7.dat"), [50e-9, 75e-9, 150e-9], 0.7)
    assert ratio == pytest.approx([1.004, 1.003, 1.001], rel=1e-9)


def test_mirror_column_of_another_level_fails():
    with pytest.raises(bench.BenchError, match="not 0.4 V"):
        bench.mirror_column(table("mirror_0.7.dat"), [100e-9], 0.4)


def test_mirror_column_outside_the_sweep_fails():
    with pytest.raises(bench.BenchError, match="outside"):
        bench.mirror_column(table("mirror_0.7.dat"), [5e-9, 100e-9], 0.7)


def test_garbled_record_fails():
    with pytest.raises(measure.DataError):
        table("garbled.dat")


def test_loop_gains():
    # hold current 0.95 per unit of photocurrent, -2e-7 A/V with det free
    # and -1e-9 A/V with det held: A = 0.95, gm2 = 200 nS, gamma = 0.995
    gain, gm2, gamma = bench.loop_gains(table("gain_1e-08.dat"), table("free_1e-08.dat"),
                                        table("held_1e-08.dat"), 10e-9)
    assert gain == pytest.approx(0.95, rel=1e-7)
    assert gm2 == pytest.approx(2e-7, rel=1e-7)
    assert gamma == pytest.approx(0.995, rel=1e-7)


def test_loop_gains_with_free_and_held_swapped():
    # swapped records put gm2 at 1 nS and gamma far above one
    gain, gm2, gamma = bench.loop_gains(table("gain_1e-08.dat"), table("held_1e-08.dat"),
                                        table("free_1e-08.dat"), 10e-9)
    assert gm2 == pytest.approx(1e-9, rel=1e-7)
    assert gamma == pytest.approx(-199.0, rel=1e-6)


def test_loop_gain_drops_one_point_off_the_sweep():
    gain, _, _ = bench.loop_gains(table("gain_jump_1e-08.dat"), table("free_1e-08.dat"),
                                  table("held_1e-08.dat"), 10e-9)
    assert gain == pytest.approx(0.95, rel=1e-7)


def test_return_ratio_near_the_solver_floor():
    # a bow and 10 fA of round-off in the det-held run are no jump, since
    # they are small against the 400 pA of the det-free run; the bow is
    # even about the middle, so the slope stays -1e-9 A/V
    _, _, gamma = bench.loop_gains(table("gain_1e-08.dat"), table("free_1e-08.dat"),
                                   table("held_bowed_1e-08.dat"), 10e-9)
    assert gamma == pytest.approx(0.995, rel=1e-5)


def test_return_ratio_with_a_jump_fails():
    with pytest.raises(measure.NoFigure, match="held"):
        bench.loop_gains(table("gain_1e-08.dat"), table("free_1e-08.dat"), table("held_jump_1e-08.dat"), 10e-9)


def test_loop_gain_with_a_step_fails():
    with pytest.raises(measure.NoFigure, match="jumps"):
        bench.loop_gains(table("gain_step_1e-08.dat"), table("free_1e-08.dat"), table("held_1e-08.dat"), 10e-9)


def test_loop_gains_with_a_rising_hold_fail():
    # a hold current that rises with gn is no MN2 that conducts
    rising = {name: -values if name == "i(vhold)" else values for name, values in table("free_1e-08.dat").items()}
    with pytest.raises(measure.NoFigure, match="gm2"):
        bench.loop_gains(table("gain_1e-08.dat"), rising, table("held_1e-08.dat"), 10e-9)


def test_loop_gains_of_another_current_fail():
    with pytest.raises(bench.BenchError, match="straddle"):
        bench.loop_gains(table("gain_1e-08.dat"), table("free_1e-08.dat"), table("held_1e-08.dat"), 20e-9)


def test_node_capacitance():
    # 1.6 and 1.62 pF on the node, 1.5 pF to cap_b, at 100 kHz
    cint, cpar = bench.node_capacitance([table("cap_0.4.dat"), table("cap_1.dat")])
    assert cint == pytest.approx(1.5e-12, rel=1e-9)
    assert cpar == pytest.approx(0.11e-12, rel=1e-8)


def test_node_capacitance_with_a_swapped_sign_fails():
    flipped = {name: -values if name == "node_imag" else values for name, values in table("cap_0.4.dat").items()}
    with pytest.raises(bench.BenchError, match="not ordered"):
        bench.node_capacitance([flipped])


# ------------------------------------------------------------------------------
# Follower
# ------------------------------------------------------------------------------

def follower_record(out, supply=8e-6):
    level = np.linspace(0, 1.4, 71)
    return {"v-sweep": level, "v(out)": out(level), "supply": np.full_like(level, supply)}


def test_follower_fit():
    coefficients, span, residual = bench.follower_fit(
        follower_record(lambda v: 0.72 + 0.99 * v + 0.002 * v ** 2 - 0.001 * v ** 3))
    assert coefficients == pytest.approx((0.72, 0.99, 0.002, -0.001), abs=1e-9)
    assert span == (0.0, 1.4)
    assert residual < 1e-9


def test_follower_that_does_not_follow_fails():
    with pytest.raises(measure.NoFigure, match="does not follow"):
        bench.follower_fit(follower_record(lambda v: 0.72 + 0.0 * v))


def test_follower_without_current_fails():
    with pytest.raises(measure.NoFigure):
        bench.follower_fit(follower_record(lambda v: 0.72 + 0.99 * v, supply=-1e-9))


# ------------------------------------------------------------------------------
# Switch edges
# ------------------------------------------------------------------------------

def test_start_edge():
    # reset level 1 mV, switch open 4 ns after the edge, -1.5 fC on 1.5 pF,
    # 100 nA ramp: the ramp meets 1 mV 4 ns + 1 mV / (66.7 mV/us) after the edge
    start = bench.start_edge(table("start_1e-07.dat"))
    assert start["mirrored"] == pytest.approx(1e-7, rel=1e-9)
    assert start["level"] == pytest.approx(1e-3, rel=1e-9)
    assert start["delay"] == pytest.approx(19e-9, rel=1e-6)


def test_start_edge_without_a_ramp_fails():
    flat = dict(table("start_1e-07.dat"))
    flat["v(cap)"] = np.full_like(flat["v(cap)"], 1e-3)
    with pytest.raises(measure.NoFigure, match="does not ramp"):
        bench.start_edge(flat)


def test_start_edge_of_a_dead_loop_fails():
    dead = dict(table("start_1e-07.dat"))
    dead["i(vcapb)"] = dead["i(vcapb)"] * 0.5
    with pytest.raises(measure.NoFigure, match="dead or stuck"):
        bench.start_edge(dead)


def test_end_edge():
    # 100 nA for 3 ns and half of 0.1 ns, then a -2 uA triangle 0.8 ns wide
    end = bench.end_edge(table("end_1e-07.dat"))
    assert end["mirrored"] == pytest.approx(1e-7, rel=1e-9)
    assert end["charge"] == pytest.approx(3.05e-16 - 8e-16, rel=1e-6)


def test_end_edge_with_the_switch_stuck_fails():
    with pytest.raises(measure.NoFigure, match="still reaches"):
        bench.end_edge(table("end_stuck.dat"))


def test_switch_terms_in_either_order():
    # d_rst 4 ns and q_rst -1.5 fC, d_sel 3 ns and q_sel -1 fC
    starts = [{"mirrored": current, "delay": 4e-9 + 1.5e-15 / current, "level": 5e3 * current}
              for current in (50e-9, 200e-9)]
    ends = [{"mirrored": current, "charge": current * 3e-9 - 1e-15} for current in (50e-9, 200e-9)]
    for order in (slice(None), slice(None, None, -1)):
        terms = bench.switch_terms(starts[order], ends[order])
        assert terms["start_delay_s"] == pytest.approx(4e-9, rel=1e-6)
        assert terms["end_delay_s"] == pytest.approx(3e-9, rel=1e-6)
        assert terms["switch_charge_c"] == pytest.approx(-2.5e-15, rel=1e-6)
        assert terms["reset_ohm"] == pytest.approx(5e3, rel=1e-9)


def test_switch_terms_need_two_currents():
    same = [{"mirrored": 1e-7, "delay": 1e-8, "level": 1e-3}] * 2
    ends = [{"mirrored": 1e-7, "charge": 1e-16}] * 2
    with pytest.raises(bench.BenchError, match="distinct"):
        bench.switch_terms(same, ends)


# ------------------------------------------------------------------------------
# Noise and frame
# ------------------------------------------------------------------------------

def test_noise_spectra():
    frequency, mirror, buffer = bench.noise_spectra(table("noise_op.dat"), table("noise_mirror.dat"),
                                                    table("noise_buffer.dat"), 5e-9, 85.0)
    assert frequency == pytest.approx((1.0, 1e3, 1e6))
    # 0.2 uV/rtHz through 1 V/uA is 0.2 pA/rtHz
    assert mirror == pytest.approx((4e-26, 1.6e-27, 1e-28), rel=1e-9)
    assert buffer == pytest.approx((9e-12, 1e-14, 2.5e-15), rel=1e-9)


def test_noise_spectra_with_the_hold_carrying_current_fail():
    with pytest.raises(measure.NoFigure, match="hold"):
        bench.noise_spectra(table("noise_op_held.dat"), table("noise_mirror.dat"), table("noise_buffer.dat"),
                            5e-9, 85.0)


def test_noise_spectra_of_another_temperature_fail():
    with pytest.raises(bench.BenchError, match="temperature"):
        bench.noise_spectra(table("noise_op.dat"), table("noise_mirror.dat"), table("noise_buffer.dat"), 5e-9, 27.0)


def test_noise_spectra_on_different_grids_fail():
    with pytest.raises(bench.BenchError, match="frequency"):
        bench.noise_spectra(table("noise_op.dat"), table("noise_mirror.dat"), table("noise_buffer_short.dat"),
                            5e-9, 85.0)


def test_frame_figure():
    # 100 nA into 1.5 pF for 8 us through a unity follower
    transimpedance, window = bench.frame_figure(CASES / "frame.dat", 0.1)
    assert transimpedance == pytest.approx(5.33333e6, rel=1e-5)
    assert window["window_s"] == pytest.approx(8e-6, rel=1e-9)
    assert window["hold_s"] == pytest.approx(2e-6, rel=1e-9)


def test_frame_with_the_detector_thrown_off_fails():
    with pytest.raises(measure.NoFigure, match="detector"):
        bench.frame_figure(CASES / "frame_dead.dat", 0.1)


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_failed_simulation_stops_the_bench(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with pytest.raises(bench.BenchError, match="simulation failed"):
        bench.run_deck(tmp_path, "broken", "broken deck\nR1 a 0 nokit_model\n.control\nop\n.endc\n.end\n")
