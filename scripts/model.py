#!/usr/bin/env python3
# ==============================================================================
# model.py : behavioural model of the CMI readout channel
# ==============================================================================

import dataclasses
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ELECTRON = measure.ELECTRON
KELVIN = 273.15

# MT, 6 units of MP2, is split into 36 parts. Bit k of the code steers 2^k
# parts into gn, 2 parts always reach gn, and MP1 has 30 units, so
# A(code) = (23 + (2 + code) / 6) / 30.
COPY_UNITS = 23
TRIM_UNITS = 6
TRIM_PARTS = 36
FIXED_PARTS = 2
MIRROR_UNITS = 30
CODES = 32
RESET_CODE = 16
TRIM_CURRENT = 50e-9


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters, each from a block simulation at one corner
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    frame_s: float            # fall of rst to fall of sel at the control inputs
    hold_s: float             # fall of sel to the held sample
    start_delay_s: float      # rst input edge to the opening of the reset switch
    end_delay_s: float        # sel input edge to the opening of the select switch
    switch_charge_c: float    # charge both switches leave on cap as they open
    reset_ohm: float          # reset level over the mirrored current


@dataclass(frozen=True)
class Mirror:
    currents_a: tuple         # photocurrents of the table
    levels_v: tuple           # cap levels of the table
    ratio: tuple              # N, one row per current, one column per level


@dataclass(frozen=True)
class Node:
    cint_f: float             # cap to cap_b
    cpar_f: float             # rest of the cap node, buffer input and wiring


@dataclass(frozen=True)
class Follower:
    coefficients: tuple       # out = sum c_k v^k over the fitted range
    range_v: tuple


@dataclass(frozen=True)
class Input:
    currents_a: tuple
    bias_v: tuple             # detector bias with an ideal current source
    loop_gain: tuple          # A
    return_ratio: tuple       # gamma = A gm1 / gm2
    gm2_s: tuple


@dataclass(frozen=True)
class Noise:
    temp_c: float
    current_a: float
    frequency_hz: tuple
    mirror_a2_hz: tuple       # mirrored current into cap
    buffer_v2_hz: tuple       # follower output on the column line


@dataclass(frozen=True)
class Trim:
    codes: tuple              # codes of the bias sweeps, lowest, reset and highest
    currents_a: tuple
    bias_v: tuple             # detector bias, one row per code, one column per current


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    window: Window
    mirror: Mirror
    node: Node
    follower: Follower
    input: Input
    noise: Noise
    trim: Trim


PARTS = {"window": Window, "mirror": Mirror, "node": Node, "follower": Follower,
         "input": Input, "noise": Noise, "trim": Trim}


def to_json(params):
    return json.dumps(dataclasses.asdict(params), indent=1)


def from_json(text, source="parameters"):
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{source}: not JSON ({error})") from None
    try:
        parts = {name: kind(**{key: _frozen(value) for key, value in raw[name].items()})
                 for name, kind in PARTS.items()}
        params = Parameters(corner=str(raw["corner"]), temp_c=float(raw["temp_c"]), **parts)
    except (KeyError, TypeError) as error:
        raise ModelError(f"{source}: missing or unknown field ({error})") from None
    check(params)
    return params


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    return from_json(path.read_text(), str(path))


def _frozen(value):
    if isinstance(value, list):
        return tuple(_frozen(item) for item in value)
    return value


def check(params):
    """Reject parameters that no running channel can give."""
    values = [params.temp_c, params.node.cint_f, params.node.cpar_f, params.window.frame_s]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError("non-numeric or non-finite parameter")
    if params.node.cint_f <= 0 or params.node.cpar_f < 0:
        raise ModelError("capacitances must be positive")
    if params.window.frame_s <= 0 or params.window.hold_s < 0:
        raise ModelError("integration window must be positive")
    ratio = np.asarray(params.mirror.ratio, dtype=float)
    if ratio.shape != (len(params.mirror.currents_a), len(params.mirror.levels_v)):
        raise ModelError("mirror table does not match its currents and levels")
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise ModelError("mirror ratio must be positive")
    for name in ("bias_v", "loop_gain", "return_ratio", "gm2_s"):
        if len(getattr(params.input, name)) != len(params.input.currents_a):
            raise ModelError(f"input table {name} does not match its currents")
    if any(value <= 0 for value in params.input.gm2_s):
        raise ModelError("gm2 must be positive")
    spectra = (params.noise.mirror_a2_hz, params.noise.buffer_v2_hz)
    if any(len(spectrum) != len(params.noise.frequency_hz) for spectrum in spectra):
        raise ModelError("noise spectra do not match their frequencies")
    _rising(params.mirror.currents_a, "mirror currents")
    _rising(params.mirror.levels_v, "mirror levels")
    _rising(params.input.currents_a, "input currents")
    _check_trim(params.trim)
    return params


def _check_trim(trim):
    codes = trim.codes
    if len(codes) != 3 or not all(_is_code(code) for code in codes):
        raise ModelError(f"trim codes must be three codes from 0 to {CODES - 1}")
    if not codes[0] < codes[1] == RESET_CODE < codes[2]:
        raise ModelError(f"trim codes must rise with the reset code {RESET_CODE} in the middle")
    bias = np.asarray(trim.bias_v, dtype=float)
    if bias.shape != (len(codes), len(trim.currents_a)):
        raise ModelError("trim table does not match its codes and currents")
    if not np.all(np.isfinite(bias)):
        raise ModelError("trim bias must be finite")
    _rising(trim.currents_a, "trim currents")


def _rising(values, what):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or np.any(np.diff(values) <= 0):
        raise ModelError(f"{what} must rise, with at least two points")


# ------------------------------------------------------------------------------
# Table look-ups
# ------------------------------------------------------------------------------

def _inside(value, points, what):
    if not points[0] * (1 - 1e-9) <= value <= points[-1] * (1 + 1e-9):
        raise ModelError(f"{what} {value:.4g} lies outside the table, {points[0]:.4g} to {points[-1]:.4g}")


def _log_interp(current, currents, values, what):
    currents = np.asarray(currents, dtype=float)
    _inside(current, currents, what)
    return float(np.interp(math.log(current), np.log(currents), np.asarray(values, dtype=float)))


def mirror_ratio(params, current, level):
    """N at one photocurrent and cap level."""
    table = params.mirror
    levels = np.asarray(table.levels_v, dtype=float)
    _inside(level, levels, "cap level")
    by_level = [float(np.interp(level, levels, row)) for row in table.ratio]
    return _log_interp(current, table.currents_a, by_level, "photocurrent")


def follower(params, level):
    """Follower output on the column line for a cap level, from its DC curve."""
    low, high = params.follower.range_v
    level = np.asarray(level, dtype=float)
    if np.any(level < low - 1e-9) or np.any(level > high + 1e-9):
        raise ModelError(f"cap level outside the follower's fitted range, {low:g} to {high:g} V")
    return np.polynomial.polynomial.polyval(level, params.follower.coefficients)


def follower_gain(params, level):
    """g_buf, the follower's small-signal gain at one cap level."""
    slope = np.polynomial.polynomial.polyder(params.follower.coefficients)
    return float(np.polynomial.polynomial.polyval(level, slope))


# ------------------------------------------------------------------------------
# Transimpedance and transfer
# ------------------------------------------------------------------------------

def integration_time(params):
    """T_int, from the opening of the reset switch to that of the select switch."""
    window = params.window
    return window.frame_s + window.end_delay_s - window.start_delay_s


def node_capacitance(params):
    return params.node.cint_f + params.node.cpar_f


def swing(params, current, passes=50):
    """Reset level and final level of cap for one photocurrent. The ramp
    spends dV C / (N I) at each level, so N enters as its harmonic mean over
    the levels it crosses."""
    capacitance = node_capacitance(params)
    ratio = mirror_ratio(params, current, params.mirror.levels_v[0])
    start = params.window.reset_ohm * ratio * current
    end = start
    for _ in range(passes):
        update = start + (ratio * current * integration_time(params) + params.window.switch_charge_c) / capacitance
        if update <= start:
            raise ModelError(f"no cap swing at {current:.3g} A, the switch charge outweighs the signal")
        if abs(update - end) <= 1e-12 * max(abs(update), 1.0):
            return start, update, ratio
        end = update
        levels = np.linspace(start, end, 65)
        inverse = [1.0 / mirror_ratio(params, current, level) for level in levels]
        ratio = (end - start) / float(np.trapezoid(inverse, levels))
    raise ModelError(f"cap swing at {current:.3g} A does not converge")


def transimpedance(params, current):
    """Z = N T_int g_buf / (C_int + C_par), with N and g_buf taken over the
    ramp, plus the switch charge over the photocurrent."""
    start, end, ratio = swing(params, current)
    gain = float((follower(params, end) - follower(params, start)) / (end - start))
    capacitance = node_capacitance(params)
    return (ratio * integration_time(params) * gain / capacitance
            + gain * params.window.switch_charge_c / (capacitance * current))


def small_signal_transimpedance(params, current):
    """Z = N T_int g_buf / (C_int + C_par) at mid-ramp, switch charge left out."""
    start, end, _ = swing(params, current)
    middle = (start + end) / 2
    return (mirror_ratio(params, current, middle) * integration_time(params)
            * follower_gain(params, middle) / node_capacitance(params))


def output_step(params, current):
    return transimpedance(params, current) * current


def transfer(params, currents):
    """Output step against photocurrent and its deviation from the line
    through the end points, in percent of the step at the largest current."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 3 or np.any(np.diff(currents) <= 0):
        raise ModelError("transfer needs at least three rising currents")
    steps = np.array([output_step(params, current) for current in currents])
    line = steps[0] + (steps[-1] - steps[0]) * (currents - currents[0]) / (currents[-1] - currents[0])
    deviation = (steps - line) / steps[-1] * 100.0
    return steps, deviation


def nonlinearity(params, currents):
    return float(np.max(np.abs(transfer(params, currents)[1])))


# ------------------------------------------------------------------------------
# Detector interface
# ------------------------------------------------------------------------------

# Loop parameters are taken at the corner's temperature. In weak inversion the
# pair's offset follows U_T and gm follows 1/U_T, so both V_S and R_in scale
# with absolute temperature while gamma and A stay put.

def _temperature_scale(params, temp_c):
    return (temp_c + KELVIN) / (params.temp_c + KELVIN)


def loop_gain(params, current):
    return _log_interp(current, params.input.currents_a, params.input.loop_gain, "photocurrent")


def return_ratio(params, current):
    return _log_interp(current, params.input.currents_a, params.input.return_ratio, "photocurrent")


def input_resistance(params, current, temp_c=None):
    """R_in = (1 - gamma) / gm2."""
    table = params.input
    gamma = return_ratio(params, current)
    gm2 = math.exp(_log_interp(current, table.currents_a, np.log(table.gm2_s), "photocurrent"))
    scale = 1.0 if temp_c is None else _temperature_scale(params, temp_c)
    return (1 - gamma) / gm2 * scale


def bias(params, current, temp_c=None, code=None):
    """Detector bias with an ideal photocurrent source, untrimmed or at a
    trim code."""
    if code is not None:
        return trimmed_bias(params, code, current, temp_c)
    scale = 1.0 if temp_c is None else _temperature_scale(params, temp_c)
    return _log_interp(current, params.input.currents_a, params.input.bias_v, "photocurrent") * scale


def offset_voltage(params, current, temp_c=None, code=None):
    """V_S, where the input's tangent V_det = V_S - R_in I_in meets zero current."""
    return bias(params, current, temp_c, code) + input_resistance(params, current, temp_c) * current


def efficiency(params, current, shunt_ohm, temp_c=None, code=None):
    """1 - R_in/R_sh + V_S/(I R_sh), to first order in 1/R_sh."""
    return (1 - input_resistance(params, current, temp_c) / shunt_ohm
            + offset_voltage(params, current, temp_c, code) / (current * shunt_ohm))


def operating_point(params, current, shunt_ohm, temp_c=None, passes=60, code=None):
    """Current into the input and detector bias with a shunt of any size.
    The input current solves I_in = I + V_det(I_in) / R_sh on the input's
    tangent at I_in, where the first-order efficiency no longer holds."""
    flowing = current
    for _ in range(passes):
        offset = offset_voltage(params, flowing, temp_c, code)
        resistance = input_resistance(params, flowing, temp_c)
        update = (current + offset / shunt_ohm) / (1 + resistance / shunt_ohm)
        if update <= 0:
            raise ModelError(f"no input current left at {current:.3g} A into {shunt_ohm:.3g} Ohm")
        if abs(update - flowing) <= 1e-9 * current:
            flowing = update
            break
        flowing = update
    else:
        raise ModelError("operating point does not converge")
    detector = offset_voltage(params, flowing, temp_c, code) - input_resistance(params, flowing, temp_c) * flowing
    return flowing / current, detector


# ------------------------------------------------------------------------------
# Detector-bias trim
# ------------------------------------------------------------------------------

# The pair in weak inversion gives V_det = n U_T ln(A W1/W2) plus its
# offsets, so the bias is a line in x = ln(A(code) / A(16)). The pair
# reaches moderate inversion at the top currents, and a square term through
# the third code carries that bend.
#
# R_in is taken at the reset code. The trim moves A, and gm2 with it, by at
# most 10 %, and gamma = A gm1 / gm2 stays near one because gm2 follows A I
# in weak inversion.


def _is_code(code):
    return not isinstance(code, bool) and isinstance(code, (int, np.integer)) and 0 <= code < CODES


def code_gain(code):
    """A(code) = (23 + 6 (2 + code) / 36) / 30, before mismatch."""
    if not _is_code(code):
        raise ModelError(f"trim code {code!r} is not an integer from 0 to {CODES - 1}")
    parts = FIXED_PARTS + int(code)
    return (COPY_UNITS + TRIM_UNITS * parts / TRIM_PARTS) / MIRROR_UNITS


def trim_position(params, code):
    """x = ln(A(code) / A(16))."""
    return math.log(code_gain(code) / code_gain(params.trim.codes[1]))


def trim_terms(params, current):
    """V_16, s and k of V(code) = V_16 + s x + k x^2, through the biases at
    the three measured codes."""
    low, reset, high = (_log_interp(current, params.trim.currents_a, row, "photocurrent")
                        for row in params.trim.bias_v)
    x_low = trim_position(params, params.trim.codes[0])
    x_high = trim_position(params, params.trim.codes[2])
    below, above = low - reset, high - reset
    determinant = x_low * x_high * (x_high - x_low)
    slope = (below * x_high ** 2 - above * x_low ** 2) / determinant
    curvature = (above * x_low - below * x_high) / determinant
    return reset, slope, curvature


def trimmed_bias(params, code, current, temp_c=None):
    """V(code) = V_16 + s x + k x^2, scaled with absolute temperature as the
    untrimmed bias is."""
    reset, slope, curvature = trim_terms(params, current)
    x = trim_position(params, code)
    scale = 1.0 if temp_c is None else _temperature_scale(params, temp_c)
    return (reset + slope * x + curvature * x ** 2) * scale


def trim_step(params, current, temp_c=None):
    """Mean step (V(31) - V(0)) / 31, as the trim search reads it."""
    span = trimmed_bias(params, CODES - 1, current, temp_c) - trimmed_bias(params, 0, current, temp_c)
    return span / (CODES - 1)


def null_code(params, current=TRIM_CURRENT):
    """Code that brings the bias closest to zero at the current. The model's
    parameters come from runs at the corner's own temperature and supply,
    so this is the code for that corner, not the code found at test
    (27 C, 3.3 V)."""
    biases = np.array([trimmed_bias(params, code, current) for code in range(CODES)])
    if biases.min() > 0 or biases.max() < 0:
        raise ModelError(f"trim range {biases.min() * 1e3:.3f} to {biases.max() * 1e3:.3f} mV "
                         f"at {current:.3g} A does not reach zero")
    return int(np.argmin(np.abs(biases)))


# ------------------------------------------------------------------------------
# Noise of the two-sample readout
# ------------------------------------------------------------------------------

# The output is read as rst falls and again after the fall of sel. The reset
# noise on Cint is frozen when rst opens, so both samples carry it and the
# difference cancels it. It is listed, but kept out of the two-sample total.

def resample(frequency, density, period, points_per_decade=100, per_period=40):
    """Density on a grid fine enough for a weight that oscillates with the
    given period: logarithmic up to 1/period, then linear at 1/(40 period),
    with the given points kept. Densities from .noise come at a few points
    a decade, too coarse for a trapezoid against sin^2."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise ModelError("noise needs matching frequency and density vectors")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must be positive and rising")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise density must be finite and not negative")
    if period <= 0:
        raise ModelError("sample spacing must be positive")
    low, high = frequency[0], frequency[-1]
    corner = min(max(1.0 / period, low), high)
    decades = max(math.log10(corner / low), 0.0)
    grid = np.logspace(math.log10(low), math.log10(corner), max(int(decades * points_per_decade), 2))
    grid = np.concatenate((grid, np.arange(corner, high, 1.0 / (per_period * period)), frequency))
    grid = np.unique(grid)
    return grid, np.interp(np.log(grid), np.log(frequency), density)


def two_sample_rms(frequency, density, spacing):
    """RMS of x(t + spacing) - x(t) for a one-sided density, weighted by
    4 sin^2(pi f spacing). Below the first frequency the weight is negligible."""
    grid, values = resample(frequency, density, spacing)
    weight = 4 * np.sin(math.pi * grid * spacing) ** 2
    return math.sqrt(np.trapezoid(values * weight, grid))


def integrated_electrons(frequency, density, window):
    """RMS charge of a current density integrated over the window."""
    grid, values = resample(frequency, density, window)
    try:
        return measure.integrator_noise_electrons(grid, values, window)
    except measure.DataError as error:
        raise ModelError(str(error)) from None


def noise_budget(params):
    """Each term in electrons at the integrating node, at the noise run's
    current and temperature, and whether the two-sample readout keeps it."""
    noise = params.noise
    capacitance = node_capacitance(params)
    mirror = integrated_electrons(noise.frequency_hz, noise.mirror_a2_hz, integration_time(params))
    volts = two_sample_rms(noise.frequency_hz, noise.buffer_v2_hz, params.window.frame_s + params.window.hold_s)
    try:
        reset = measure.ktc_electrons(noise.temp_c, capacitance)
    except measure.DataError as error:
        raise ModelError(str(error)) from None
    start, end, _ = swing(params, noise.current_a)
    gain = follower_gain(params, (start + end) / 2)
    buffer = volts * capacitance / gain / ELECTRON
    terms = [("mirror", mirror, True), ("buffer", buffer, True), ("ktc", reset, False)]
    kept = math.sqrt(sum(value ** 2 for _, value, keep in terms if keep))
    return terms, kept
