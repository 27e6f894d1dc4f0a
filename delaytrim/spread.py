"""Mismatch sigmas from copies of a block in one mismatch run, each copy with its own draws."""

import math

import numpy as np

from delaytrim import waves

BIT_UNITS = 2.0 ** np.arange(4)
UNITS = 15
# a ramp copy's output bits must add up to its TRIM 0 to 15 change within this fraction
RAMP_CLOSURE = 0.01


def _copies(values, name, columns=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != (1 if columns is None else 2) or (columns is not None and values.shape[1] != columns):
        raise waves.MeasureError(f"{name}: unexpected shape {values.shape}")
    if values.shape[0] < 3:
        raise waves.MeasureError(f"{name}: {values.shape[0]} copies, 3 or more are needed")
    if not np.all(np.isfinite(values)):
        raise waves.MeasureError(f"{name}: a value is not finite")
    return values


def relative_sigma(values, name="copies"):
    """Sample sigma over mean of one figure of each copy."""
    values = _copies(values, name)
    if not np.all(values > 0):
        raise waves.MeasureError(f"{name}: every copy's value must be positive")
    return float(np.std(values, ddof=1) / np.mean(values))


def sigma(values, name="copies"):
    """Sample sigma of one figure of each copy."""
    return float(np.std(_copies(values, name), ddof=1))


def unit_sigma(bits, name="bits"):
    """Relative sigma of one unit, from each copy's four bit totals (bit b holds 2**b units).

    Each bit is taken against its own copy's mean unit. The deviations d_b then have variance
    sigma**2 * (1/2**b - 1/15), so the sum of 2**b * d_b**2 over the bits expects 3 * sigma**2.
    """
    bits = _copies(bits, name, columns=4)
    if not np.all(bits > 0):
        raise waves.MeasureError(f"{name}: every bit's total must be positive")
    mean_unit = bits.sum(axis=1) / UNITS
    deviation = bits / (BIT_UNITS * mean_unit[:, None]) - 1
    return float(math.sqrt(np.mean((BIT_UNITS * deviation ** 2).sum(axis=1) / 3)))


def without(total, part):
    """Sigma that is left of total once an independent part is taken out, never below zero."""
    return math.sqrt(max(total ** 2 - part ** 2, 0.0))


def dac(levels):
    """Sigmas of the DAC from VTH of each copy at CODE 0 and at bits 0 to 3 alone, as an array
    (copies, 5). Returns relative sigmas {unit, n0, gain}.

    A copy's mean unit already holds 1/15 of the units' variance, which the dies draw again
    with their own units, so that share is taken out of the N0 cell and of the copy's gain.
    """
    levels = _copies(levels, "DAC levels", columns=5)
    bits = levels[:, 1:] - levels[:, :1]
    unit = unit_sigma(bits, "DAC bits")
    mean_unit = bits.sum(axis=1) / UNITS
    if not np.all(levels[:, 0] > 0):
        raise waves.MeasureError("DAC levels: VTH at CODE 0 must be positive")
    n0 = without(relative_sigma(levels[:, 0] / mean_unit, "N0 units"), unit / math.sqrt(UNITS))
    gain = without(relative_sigma(mean_unit, "DAC gain"), unit / math.sqrt(UNITS))
    return {"unit": unit, "n0": n0, "gain": gain}


def ramp(output, timer, bias):
    """Sigmas of the ramp mirror from the output and timer currents of each copy at TRIM 0, 1,
    2, 4, 8 and 15, as arrays (copies, 6), with the bias current. Returns relative sigmas
    {input, output, gain} of an input trim unit, an output trim unit and the fixed units' ratio.

    The timer copy has fixed output units only, so its current follows the input side alone,
    and the output over the timer current follows the output side alone.
    """
    output = _copies(output, "ramp output", columns=6)
    timer = _copies(timer, "ramp timer", columns=6)
    if not (np.all(output > 0) and np.all(timer > 0)):
        raise waves.MeasureError("ramp currents must be positive")
    inputs = timer[:, :1] / timer[:, 1:5] - 1
    ratio = output / timer
    outputs = ratio[:, :1] - ratio[:, 1:5]
    closure = outputs.sum(axis=1) / (ratio[:, 0] - ratio[:, 5]) - 1
    if np.max(np.abs(closure)) > RAMP_CLOSURE:
        raise waves.MeasureError(f"ramp copies: output bits miss their TRIM 0 to 15 change by up to "
                                 f"{100 * np.max(np.abs(closure)):.2f}%")
    fixed_gain = output[:, 5] / bias * (1 + inputs.sum(axis=1))
    return {
        "input": unit_sigma(inputs, "ramp input bits"),
        "output": unit_sigma(outputs, "ramp output bits"),
        "gain": relative_sigma(fixed_gain, "ramp gain"),
    }
