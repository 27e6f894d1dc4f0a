import math

import numpy as np
import pytest

from delaytrim import spread, waves

BITS = 2 ** np.arange(4)


def dac_copies(rng, copies, unit, n0=0.03, gain=0.0, units=2.99):
    """VTH of each copy at CODE 0 and at each bit alone, from units of known sigma."""
    levels = []
    for _ in range(copies):
        scale = 1 + gain * rng.standard_normal()
        draws = scale * (1 + unit * rng.standard_normal(15))
        bits = [draws[start:start + size].sum() for start, size in ((0, 1), (1, 2), (3, 4), (7, 8))]
        zero = scale * units * (1 + n0 * rng.standard_normal())
        levels.append([zero] + [zero + bit for bit in bits])
    return np.array(levels)


def test_unit_sigma_recovers_a_known_sigma():
    rng = np.random.default_rng(1)
    bits = 1 + 0.05 * rng.standard_normal((20000, 15))
    totals = np.stack([bits[:, 0], bits[:, 1:3].sum(1), bits[:, 3:7].sum(1), bits[:, 7:].sum(1)], axis=1)
    assert spread.unit_sigma(totals) == pytest.approx(0.05, rel=0.02)


def test_unit_sigma_ignores_each_copy_gain():
    rng = np.random.default_rng(2)
    bits = 1 + 0.02 * rng.standard_normal((20000, 15))
    bits *= 1 + 0.2 * rng.standard_normal((20000, 1))
    totals = np.stack([bits[:, 0], bits[:, 1:3].sum(1), bits[:, 3:7].sum(1), bits[:, 7:].sum(1)], axis=1)
    assert spread.unit_sigma(totals) == pytest.approx(0.02, rel=0.03)


def test_matched_units_give_zero():
    assert spread.unit_sigma(np.tile(BITS * 10e-9, (4, 1))) == pytest.approx(0.0, abs=1e-12)


def test_dac_sigmas():
    rng = np.random.default_rng(3)
    found = spread.dac(dac_copies(rng, 20000, unit=0.05, n0=0.02, gain=0.015))
    assert found["unit"] == pytest.approx(0.05, rel=0.03)
    assert found["n0"] == pytest.approx(0.02, rel=0.05)
    assert found["gain"] == pytest.approx(0.015, rel=0.05)


def test_dac_levels_must_have_five_columns_and_rise():
    rng = np.random.default_rng(4)
    levels = dac_copies(rng, 8, unit=0.05)
    with pytest.raises(waves.MeasureError):
        spread.dac(levels[:, :4])
    with pytest.raises(waves.MeasureError):
        spread.dac(levels[:, [1, 0, 2, 3, 4]])
    garbled = levels.copy()
    garbled[3, 2] = np.nan
    with pytest.raises(waves.MeasureError):
        spread.dac(garbled)


def ramp_copies(rng, copies, inputs=0.04, outputs=0.03, gain=0.01, bias=100e-9):
    """Output and timer currents of ramp copies at TRIM 0, 1, 2, 4, 8 and 15, from the mirror's
    unit ratios: 40 input and 45 output units of 1.27, four timer units."""
    output, timer = [], []
    for _ in range(copies):
        fixed_in = 40.0
        fixed_out = 45 * 1.27 * (1 + gain * rng.standard_normal())
        trim_in = 1 + inputs * rng.standard_normal(15)
        trim_out = 1.27 * (1 + outputs * rng.standard_normal(15))
        row_out, row_timer = [], []
        for trim in (0, 1, 2, 4, 8, 15):
            on = np.array([trim >> ((index + 1).bit_length() - 1) & 1 for index in range(15)], dtype=bool)
            total_in = fixed_in + trim_in[on].sum()
            row_out.append(bias * (fixed_out + trim_out[~on].sum()) / total_in)
            row_timer.append(bias * 4 * 1.27 / total_in)
        output.append(row_out)
        timer.append(row_timer)
    return np.array(output), np.array(timer)


def test_ramp_sigmas():
    rng = np.random.default_rng(5)
    output, timer = ramp_copies(rng, 20000)
    found = spread.ramp(output, timer, 100e-9)
    assert found["input"] == pytest.approx(0.04, rel=0.03)
    assert found["output"] == pytest.approx(0.03, rel=0.03)
    assert found["gain"] == pytest.approx(0.01, rel=0.03)


def test_ramp_sides_are_not_swapped():
    rng = np.random.default_rng(6)
    output, timer = ramp_copies(rng, 20000, inputs=0.06, outputs=0.01)
    found = spread.ramp(output, timer, 100e-9)
    assert found["input"] > 4 * found["output"]


def test_ramp_copies_must_close():
    rng = np.random.default_rng(7)
    output, timer = ramp_copies(rng, 8)
    output[2, 5] *= 1.3
    with pytest.raises(waves.MeasureError):
        spread.ramp(output, timer, 100e-9)


def test_copy_sigmas():
    values = [0.40, 0.42, 0.38, 0.41]
    mean = sum(values) / 4
    expected = math.sqrt(sum((value - mean) ** 2 for value in values) / 3)
    assert spread.sigma(values) == pytest.approx(expected)
    assert spread.relative_sigma(values) == pytest.approx(expected / mean)


def test_too_few_copies_fail():
    with pytest.raises(waves.MeasureError):
        spread.sigma([1.0, 2.0])
    with pytest.raises(waves.MeasureError):
        spread.relative_sigma([1.0, -1.0, 1.0])


def test_without_takes_out_a_part_and_stops_at_zero():
    assert spread.without(0.05, 0.03) == pytest.approx(0.04)
    assert spread.without(0.01, 0.03) == 0.0
