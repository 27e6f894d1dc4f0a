"""Parameters of the timer's real-number model, fitted from block runs."""

import math

import numpy as np

from delaytrim import waves

WINDOW_START_US = 60.0
WINDOW_US = 12.0
RUN_DELAY_US = 8.0
SLOPE_FROM_US = 0.5
SLOPE_TO_US = 2.0
CODES = range(16)

# values that the fit holds fixed, since only their products reach the width
C_R = 2.2e-12
R_L = 0.89e6
MIRROR_GAIN = 1.27
INPUT_UNITS = 40.0
OUTPUT_UNITS = 45.0
SLOPE_REFERENCE = 70e3


def bits(value):
    return [value >> bit & 1 for bit in range(4)]


def thresholds(table):
    """VTH at the end of each window, in V."""
    times = [(WINDOW_START_US + WINDOW_US * (code + 1) - 0.2) * 1e-6 for code in CODES]
    if table["time"][-1] < times[-1]:
        raise waves.MeasureError("the block run ends before its last window")
    return waves.value_at(table["time"], table["vth"], np.array(times))


def slopes(table):
    """Ramp slope in each window, in V/s, between two points of the run."""
    result = []
    for trim in CODES:
        start = (WINDOW_START_US + WINDOW_US * trim + RUN_DELAY_US) * 1e-6
        early, late = start + SLOPE_FROM_US * 1e-6, start + SLOPE_TO_US * 1e-6
        low, high = waves.value_at(table["time"], table["ramp"], np.array([early, late]))
        slope = (high - low) / (late - early)
        if not slope > 0:
            raise waves.MeasureError(f"the ramp does not rise at TRIM {trim}")
        result.append(slope)
    return np.array(result)


def fit_dac(vth):
    """N0 current and one unit current per bit, in A through R_L, by least squares over
    the 16 codes. Returns (I_N0, [unit current of bits 0 to 3], largest residual in V)."""
    matrix = np.array([[1.0] + [2 ** bit * level for bit, level in enumerate(bits(code))] for code in CODES])
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(vth), rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - vth)))
    currents = solution / R_L
    return float(currents[0]), [float(value) for value in currents[1:]], residual


def ramp_model(trim, scale, output_unit, input_unit):
    inputs = INPUT_UNITS + input_unit * trim
    outputs = OUTPUT_UNITS + output_unit * (15 - trim)
    return scale * outputs / inputs


def fit_ramp(measured):
    """Slope scale and the two trim units against the fixed ones, by Gauss-Newton on
    slope(TRIM) = scale * (45 + a * (15 - TRIM)) / (40 + b * TRIM). Returns
    (scale, a, b, largest relative residual)."""
    trims = np.array(list(CODES), dtype=float)
    measured = np.asarray(measured, dtype=float)
    guess = np.array([measured[7] / ramp_model(7, 1.0, 1.0, 1.0), 1.0, 1.0])
    for _ in range(50):
        model = ramp_model(trims, *guess)
        jacobian = np.empty((trims.size, 3))
        for index in range(3):
            step = np.zeros(3)
            step[index] = 1e-6 * max(abs(guess[index]), 1e-12)
            jacobian[:, index] = (ramp_model(trims, *(guess + step)) - model) / step[index]
        change, *_ = np.linalg.lstsq(jacobian / measured[:, None], (measured - model) / measured, rcond=None)
        guess = guess + change
        if np.max(np.abs(change / guess)) < 1e-10:
            break
    residual = float(np.max(np.abs(ramp_model(trims, *guess) / measured - 1)))
    return float(guess[0]), float(guess[1]), float(guess[2]), residual


def fit_delay(delays):
    """Comparator delay at the reference slope and its rise per halving of the slope,
    from {slope in V/s: delay in s}, by a straight line on log2 of the slope."""
    if len(delays) < 2:
        raise waves.MeasureError("the delay fit needs two slopes or more")
    octaves = np.array([math.log2(SLOPE_REFERENCE / slope) for slope in delays])
    values = np.array(list(delays.values()))
    per_octave, at_reference = np.polyfit(octaves, values, 1)
    return float(at_reference), float(per_octave)


def parameters(vth, ramp_slopes, delays):
    """The model's parameters from this run's block figures, as {name: value}."""
    n0, units, _ = fit_dac(vth)
    scale, output_unit, input_unit, _ = fit_ramp(ramp_slopes)
    td_reference, td_per_octave = fit_delay(delays)
    result = {
        "C_R": C_R,
        "R_L": R_L,
        "I_N0": n0,
        "I_H": scale * C_R / MIRROR_GAIN,
        "MIRROR_GAIN": MIRROR_GAIN,
        "INPUT_UNITS": INPUT_UNITS,
        "OUTPUT_UNITS": OUTPUT_UNITS,
        "TD_REFERENCE": td_reference,
        "SLOPE_REFERENCE": SLOPE_REFERENCE,
        "TD_PER_OCTAVE": td_per_octave,
    }
    # units 0, 1 to 2, 3 to 6 and 7 to 14 belong to bits 0 to 3
    for index in range(15):
        bit = (index + 1).bit_length() - 1
        result[f"I_UNIT_{index}"] = units[bit]
        result[f"TRIM_INPUT_{index}"] = input_unit
        result[f"TRIM_OUTPUT_{index}"] = output_unit
    return result


def override_text(values):
    """Parameter overrides for the model's instance, one a line."""
    return ",\n".join(f"    .{name}({value:.9g})" for name, value in values.items()) + "\n"
