# ==============================================================================
# test_model.py : known-answer tests of the channel model's equations
# ==============================================================================

import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def parameters(**changes):
    """The typed parameters of tests/cases/model, with parts replaced."""
    params = model.load(CASES / "parameters.json")
    for name, fields in changes.items():
        part = getattr(params, name)
        params = dataclasses.replace(params, **{name: dataclasses.replace(part, **fields)})
    return params


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_parameters_round_trip():
    params = parameters()
    assert model.from_json(model.to_json(params)) == params


def test_missing_field_fails():
    with pytest.raises(model.ModelError, match="missing"):
        model.load(CASES / "parameters_no_cint.json")


def test_garbled_file_fails():
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(CASES / "parameters_garbled.json")


def test_absent_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such"):
        model.load(tmp_path / "none.json")


def test_mirror_table_of_wrong_shape_fails():
    with pytest.raises(model.ModelError, match="mirror table"):
        model.check(parameters(mirror={"ratio": ((1.0, 1.0),)}))


def test_negative_capacitance_fails():
    with pytest.raises(model.ModelError):
        model.check(parameters(node={"cpar_f": -1e-15}))


# ------------------------------------------------------------------------------
# Transimpedance
# ------------------------------------------------------------------------------

def test_ideal_integrator():
    # 8 us over 1.5 pF with N = 1 and a unity follower
    assert model.transimpedance(parameters(), 100e-9) == pytest.approx(5.33333e6, rel=1e-5)
    assert model.output_step(parameters(), 100e-9) == pytest.approx(0.533333, rel=1e-5)


def test_each_factor_of_the_equation():
    params = parameters(mirror={"ratio": ((1.02, 1.02), (1.02, 1.02))},
                        node={"cpar_f": 0.1e-12}, follower={"coefficients": (0.7, 0.97)},
                        window={"end_delay_s": 30e-9, "start_delay_s": 10e-9})
    expected = 1.02 * 8.02e-6 * 0.97 / 1.6e-12
    assert model.transimpedance(params, 100e-9) == pytest.approx(expected, rel=1e-6)
    assert model.small_signal_transimpedance(params, 100e-9) == pytest.approx(expected, rel=1e-6)


def test_switch_charge_is_an_offset():
    # -1.5 fC on 1.5 pF is -1 mV at every current, so -10 kOhm at 100 nA
    params = parameters(window={"switch_charge_c": -1.5e-15})
    assert model.transimpedance(params, 100e-9) == pytest.approx(5.33333e6 - 1e4, rel=1e-6)
    assert model.output_step(params, 10e-9) == pytest.approx(0.0533333 - 1e-3, rel=1e-5)
    assert model.small_signal_transimpedance(params, 100e-9) == pytest.approx(5.33333e6, rel=1e-5)


def test_reset_level_sits_below_the_ramp():
    # 5 kOhm carrying 100 nA puts the reset level at 0.5 mV; a curved
    # follower then reads its gain from there
    params = parameters(window={"reset_ohm": 5e3}, follower={"coefficients": (0.7, 1.0, -0.1)})
    start, end, _ = model.swing(params, 100e-9)
    assert start == pytest.approx(0.5e-3, rel=1e-9)
    assert end - start == pytest.approx(0.533333, rel=1e-5)
    chord = 1.0 - 0.1 * (start + end)
    assert model.transimpedance(params, 100e-9) == pytest.approx(5.33333e6 * chord, rel=1e-5)


def test_mirror_ratio_against_level_is_averaged_over_the_ramp():
    # N falls from 1.0 at 0 V to 0.85 at 1.5 V, so 0.1 per volt
    params = parameters(mirror={"ratio": ((1.0, 0.85), (1.0, 0.85))})
    _, end, ratio = model.swing(params, 100e-9)
    # dV/dt = (1 - 0.1 V) I / C, so V(T) = (1 - exp(-0.1 I T / C)) / 0.1
    exact = (1 - math.exp(-0.1 * 100e-9 * 8e-6 / 1.5e-12)) / 0.1
    assert end == pytest.approx(exact, rel=1e-4)
    # harmonic mean of 1 - 0.1 V from 0 to V(T)
    assert ratio == pytest.approx(0.1 * end / -math.log(1 - 0.1 * end), rel=1e-4)


def test_table_look_up_outside_fails():
    with pytest.raises(model.ModelError, match="outside"):
        model.transimpedance(parameters(), 2e-6)


# ------------------------------------------------------------------------------
# Transfer error
# ------------------------------------------------------------------------------

def test_straight_transfer_has_no_error():
    steps, deviation = model.transfer(parameters(), np.linspace(5e-9, 220e-9, 5))
    assert steps[-1] == pytest.approx(1.173333, rel=1e-5)
    assert np.max(np.abs(deviation)) == pytest.approx(0, abs=1e-9)


def test_bowed_transfer_matches_the_end_point_measurement():
    # N = 1 - 0.1 V bends the transfer to (1 - exp(-0.1 I T / C)) / 0.1,
    # which lies above the line through its end points
    params = parameters(mirror={"ratio": ((1.0, 0.85), (1.0, 0.85))})
    currents = np.linspace(5e-9, 220e-9, 12)
    steps, deviation = model.transfer(params, currents)
    exact = (1 - np.exp(-0.1 * currents * 8e-6 / 1.5e-12)) / 0.1
    line = exact[0] + (exact[-1] - exact[0]) * (currents - currents[0]) / (currents[-1] - currents[0])
    assert deviation == pytest.approx((exact - line) / exact[-1] * 100, abs=1e-3)
    assert np.all(deviation[1:-1] > 0)
    assert model.nonlinearity(params, currents) == pytest.approx(measure.endpoint_inl(currents, steps), rel=1e-9)


def test_transfer_needs_rising_currents():
    with pytest.raises(model.ModelError):
        model.transfer(parameters(), [100e-9, 50e-9, 10e-9])


# ------------------------------------------------------------------------------
# Detector interface
# ------------------------------------------------------------------------------

def test_input_resistance():
    # (1 - 0.99) / 100 nS
    assert model.input_resistance(parameters(), 10e-9) == pytest.approx(100e3, rel=1e-9)


def test_efficiency_known_answer():
    # V_S = -1.2 mV + 100 kOhm x 10 nA = -0.2 mV
    # 1 - 100k/20M - 0.2 mV / (10 nA x 20 MOhm) = 1 - 0.005 - 0.001
    params = parameters()
    assert model.offset_voltage(params, 10e-9) == pytest.approx(-0.2e-3, rel=1e-9)
    assert model.efficiency(params, 10e-9, 20e6) == pytest.approx(0.994, rel=1e-9)


def test_efficiency_follows_the_sign_of_the_bias():
    # V_S = +2.2 mV lifts the efficiency above one
    params = parameters(input={"bias_v": (1.2e-3, 1.2e-3)})
    assert model.efficiency(params, 10e-9, 20e6) == pytest.approx(1 - 0.005 + 0.0022 / 0.2, rel=1e-9)


def test_low_shunt_operating_point():
    # with a flat bias the input carries I + V_det / R_sh
    share, detector = model.operating_point(parameters(), 10e-9, 250e3)
    assert share == pytest.approx(0.52, rel=1e-6)
    assert detector == pytest.approx(-1.2e-3, rel=1e-6)
    share, _ = model.operating_point(parameters(), 100e-9, 250e3)
    assert share == pytest.approx(0.952, rel=1e-6)


def test_large_shunt_operating_point_agrees_with_efficiency():
    share, _ = model.operating_point(parameters(), 10e-9, 20e6)
    assert share == pytest.approx(model.efficiency(parameters(), 10e-9, 20e6), abs=1e-6)


def test_bias_scales_with_absolute_temperature():
    params = parameters()
    assert model.bias(params, 10e-9, 85.0) == pytest.approx(-1.2e-3 * 358.15 / 300.15, rel=1e-9)
    assert model.input_resistance(params, 10e-9, -20.0) == pytest.approx(100e3 * 253.15 / 300.15, rel=1e-9)


def test_shunt_too_small_for_the_current_fails():
    with pytest.raises(model.ModelError, match="no input current"):
        model.operating_point(parameters(), 10e-9, 100e3)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_two_sample_of_white_noise():
    # 4 sin^2 integrates to 2 F over a band F that holds whole periods of 1/spacing
    frequency = np.linspace(1.0, 1e6, 200001)
    density = np.full_like(frequency, 1e-14)
    assert model.two_sample_rms(frequency, density, 10e-6) == pytest.approx(math.sqrt(2e6 * 1e-14), rel=1e-3)


def test_two_sample_of_a_narrow_band():
    # a band at 1 / (2 spacing) gets the full weight of 4, one at 1 / spacing none
    frequency = np.linspace(49e3, 51e3, 2001)
    density = np.where(np.abs(frequency - 50e3) <= 10, 1e-12, 0.0)
    # 20 Hz of band and half a 1 Hz bin each side
    assert model.two_sample_rms(frequency, density, 10e-6) ** 2 == pytest.approx(4 * 21e-12, rel=2e-3)
    frequency = np.linspace(99e3, 101e3, 2001)
    density = np.where(np.abs(frequency - 100e3) <= 10, 1e-12, 0.0)
    assert model.two_sample_rms(frequency, density, 10e-6) ** 2 < 1e-14


def test_coarse_spectrum_gives_the_fine_answer():
    # white noise at two points a decade apart is resampled before weighting
    coarse = model.two_sample_rms([1.0, 1e6], [1e-14, 1e-14], 10e-6)
    assert coarse == pytest.approx(math.sqrt(2e6 * 1e-14), rel=2e-3)
    charge = model.integrated_electrons([1.0, 1e9], [3.2e-27, 3.2e-27], 8e-6)
    assert charge == pytest.approx(math.sqrt(3.2e-27 * 4e-6) / model.ELECTRON, rel=2e-3)


def test_two_sample_rejects_bad_spectra():
    with pytest.raises(model.ModelError):
        model.two_sample_rms([1.0, 2.0], [1.0, -1.0], 1e-6)
    with pytest.raises(model.ModelError):
        model.two_sample_rms([2.0, 1.0], [1.0, 1.0], 1e-6)


def test_noise_budget_terms():
    terms, kept = model.noise_budget(parameters())
    values = {name: value for name, value, _ in terms}
    # white 3.2e-27 A^2/Hz over 8 us: sqrt(S T / 2) / q
    assert values["mirror"] == pytest.approx(math.sqrt(3.2e-27 * 4e-6) / model.ELECTRON, rel=1e-3)
    assert values["buffer"] == 0
    assert values["ktc"] == pytest.approx(math.sqrt(measure.BOLTZMANN * 358.15 * 1.5e-12) / model.ELECTRON, rel=1e-9)
    # reset noise is common to both samples, so only the mirror is kept
    assert kept == pytest.approx(values["mirror"], rel=1e-12)


def test_buffer_noise_is_referred_through_the_node_and_gain():
    params = parameters(noise={"buffer_v2_hz": (1e-14, 1e-14), "frequency_hz": (1.0, 1e6)},
                        follower={"coefficients": (0.7, 0.5)})
    terms, kept = model.noise_budget(params)
    volts = model.two_sample_rms((1.0, 1e6), (1e-14, 1e-14), 10e-6)
    buffer = dict((name, value) for name, value, _ in terms)["buffer"]
    assert buffer == pytest.approx(volts * 1.5e-12 / 0.5 / model.ELECTRON, rel=1e-9)
    assert kept > buffer


# ------------------------------------------------------------------------------
# Detector-bias trim
# ------------------------------------------------------------------------------

# The case's trim is 35 mV ln(A(code) / A(16)) from -1.2 mV at the reset code.
SLOPE_V = 0.035


def position(code):
    return math.log((23 + (2 + code) / 6) / 26)


def trim_rows(*biases):
    return {"trim": {"bias_v": tuple((value, value) for value in biases)}}


def test_code_gain():
    assert model.code_gain(16) == pytest.approx(26 / 30, rel=1e-12)
    assert model.code_gain(0) == pytest.approx((23 + 1 / 3) / 30, rel=1e-12)
    assert model.code_gain(31) == pytest.approx(28.5 / 30, rel=1e-12)
    # one code is one part of 36 of six units, 0.64 % of A at the reset code
    assert (model.code_gain(17) - model.code_gain(16)) / model.code_gain(16) == pytest.approx(1 / 156, rel=1e-12)


@pytest.mark.parametrize("code", [-1, 32, 1.0, True, "16"])
def test_code_gain_refuses_a_code_off_the_register(code):
    with pytest.raises(model.ModelError, match="trim code"):
        model.code_gain(code)


def test_trimmed_bias_follows_ln_a():
    params = parameters()
    assert model.trimmed_bias(params, 21, 10e-9) == pytest.approx(-1.2e-3 + SLOPE_V * position(21), rel=1e-9)
    assert model.bias(params, 50e-9, code=16) == pytest.approx(model.bias(params, 50e-9), rel=1e-12)
    assert model.bias(params, 10e-9, 85.0, code=31) == pytest.approx(
        (-1.2e-3 + SLOPE_V * position(31)) * 358.15 / 300.15, rel=1e-9)


def test_square_term_through_the_three_codes():
    # -1.2 mV + 30 mV x + 50 mV x^2 is met exactly between the codes
    def curve(code):
        return -1.2e-3 + 0.03 * position(code) + 0.05 * position(code) ** 2
    params = parameters(**trim_rows(curve(0), curve(16), curve(31)))
    reset, slope, curvature = model.trim_terms(params, 10e-9)
    assert (reset, slope, curvature) == pytest.approx((-1.2e-3, 0.03, 0.05), rel=1e-9)
    assert model.trimmed_bias(params, 8, 10e-9) == pytest.approx(curve(8), rel=1e-9)


def test_trim_step_is_the_mean_over_the_range():
    expected = SLOPE_V * (position(31) - position(0)) / 31
    assert model.trim_step(parameters(), 50e-9) == pytest.approx(expected, rel=1e-9)
    assert model.trim_step(parameters(), 50e-9) == pytest.approx(0.22583e-3, rel=1e-4)


def test_null_code_in_either_direction():
    # rising: -0.096 mV at 21 against +0.121 mV at 22
    assert model.null_code(parameters()) == 21
    # falling: +0.173 mV at 10 against -0.060 mV at 11
    falling = parameters(**trim_rows(-1.2e-3 - SLOPE_V * position(0), -1.2e-3, -1.2e-3 - SLOPE_V * position(31)))
    assert model.null_code(falling) == 11


def test_null_code_out_of_range_fails():
    params = parameters(**trim_rows(0.5e-3, 4e-3, 7e-3))
    with pytest.raises(model.ModelError, match="does not reach zero"):
        model.null_code(params)


def test_efficiency_before_and_after_trim():
    # a flat bias over 1 MOhm at 10 nA: I_in = I + V_det / R_sh
    params = parameters()
    before, _ = model.operating_point(params, 10e-9, 1e6)
    after, detector = model.operating_point(params, 10e-9, 1e6, code=21)
    assert before == pytest.approx(0.88, rel=1e-6)
    assert after == pytest.approx(1 + (-1.2e-3 + SLOPE_V * position(21)) / 10e-3, rel=1e-6)
    assert detector == pytest.approx(-0.0958e-3, rel=1e-3)
    # first order: 1 - 100 kOhm / 1 MOhm + (V_det + 1 mV) / 10 mV
    assert model.efficiency(params, 10e-9, 1e6, code=21) == pytest.approx(
        1 - 0.1 + (-1.2e-3 + SLOPE_V * position(21) + 1e-3) / 10e-3, rel=1e-9)


def test_parameters_without_the_trim_fail():
    text = model.to_json(parameters())
    raw = json.loads(text)
    del raw["trim"]
    with pytest.raises(model.ModelError, match="missing"):
        model.from_json(json.dumps(raw))


@pytest.mark.parametrize("change, message", [
    ({"codes": (0, 15, 31)}, "reset code"),
    ({"codes": (31, 16, 0)}, "reset code"),
    ({"codes": (0, 16)}, "three codes"),
    ({"codes": (0, 16, 32)}, "three codes"),
    ({"bias_v": ((0.0, 0.0), (0.0, 0.0))}, "trim table"),
    ({"bias_v": ((0.0, 0.0), (math.nan, 0.0), (0.0, 0.0))}, "finite"),
])
def test_garbled_trim_fails(change, message):
    with pytest.raises(model.ModelError, match=message):
        model.check(parameters(trim=change))
