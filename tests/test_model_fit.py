import math

import numpy as np
import pytest

from delaytrim import model_fit, waves


def block_record(vth, slopes, step=10e-9):
    """A block run: VTH held at vth[k] in window k, and a ramp of slopes[k] from 8 us in."""
    time = np.arange(0, 253e-6, step)
    window = np.clip(((time * 1e6 - model_fit.WINDOW_START_US) // model_fit.WINDOW_US).astype(int), 0, 15)
    start = (model_fit.WINDOW_START_US + model_fit.WINDOW_US * window + model_fit.RUN_DELAY_US) * 1e-6
    running = (time >= start) & (time < start + 2.5e-6)
    return {
        "time": time,
        "vth": np.asarray(vth)[window],
        "ramp": np.where(running, np.asarray(slopes)[window] * (time - start), 0.0),
    }


def test_dac_fit_recovers_units():
    units = [10e-9, 10.2e-9, 9.9e-9, 10.05e-9]
    vth = [model_fit.R_L * (29.9e-9 + sum(2 ** bit * units[bit] for bit in range(4) if code >> bit & 1))
           for code in range(16)]
    n0, fitted, residual = model_fit.fit_dac(np.array(vth))
    assert n0 == pytest.approx(29.9e-9, rel=1e-9)
    assert fitted == pytest.approx(units, rel=1e-9)
    assert residual < 1e-12


def test_ramp_fit_recovers_trim_units():
    trims = np.arange(16)
    measured = model_fit.ramp_model(trims, 80e3, 0.97, 1.02)
    scale, output_unit, input_unit, residual = model_fit.fit_ramp(measured)
    assert scale == pytest.approx(80e3, rel=1e-6)
    assert output_unit == pytest.approx(0.97, rel=1e-6)
    assert input_unit == pytest.approx(1.02, rel=1e-6)
    assert residual < 1e-9


def test_delay_fit_is_a_line_on_octaves():
    delays = {35e3: 102e-9, 70e3: 87e-9, 140e3: 72e-9}
    at_reference, per_octave = model_fit.fit_delay(delays)
    assert at_reference == pytest.approx(87e-9)
    assert per_octave == pytest.approx(15e-9)


def test_delay_fit_needs_two_slopes():
    with pytest.raises(waves.MeasureError):
        model_fit.fit_delay({70e3: 87e-9})


def test_windows_are_read_where_they_settle():
    vth = 0.05 + 0.01 * np.arange(16)
    slopes = 60e3 + 2e3 * np.arange(16)
    table = block_record(vth, slopes)
    assert model_fit.thresholds(table) == pytest.approx(vth)
    assert model_fit.slopes(table) == pytest.approx(slopes, rel=1e-6)


def test_flat_ramp_fails():
    slopes = 60e3 + 2e3 * np.arange(16)
    slopes[4] = 0.0
    with pytest.raises(waves.MeasureError, match="TRIM 4"):
        model_fit.slopes(block_record(0.1 + np.zeros(16), slopes))


def test_short_record_fails():
    table = block_record(0.1 + np.zeros(16), 60e3 + np.zeros(16))
    short = {name: values[:20000] for name, values in table.items()}
    with pytest.raises(waves.MeasureError):
        model_fit.thresholds(short)


def test_units_map_to_bits_as_in_the_model():
    values = model_fit.parameters(0.1 + 0.01 * np.arange(16), model_fit.ramp_model(np.arange(16), 8e4, 1, 1),
                                  {35e3: 1e-7, 70e3: 9e-8})
    bit_of = [int(math.log2(index + 1)) for index in range(15)]
    assert bit_of == [0, 1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 3, 3, 3, 3]
    assert "I_UNIT_14" in values and "TRIM_OUTPUT_14" in values
    assert values["I_H"] * values["MIRROR_GAIN"] / values["C_R"] == pytest.approx(8e4)


def test_override_text_is_an_instance_list():
    text = model_fit.override_text({"C_R": 2.2e-12, "R_L": 0.89e6})
    assert text == "    .C_R(2.2e-12),\n    .R_L(890000)\n"
