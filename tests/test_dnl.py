import numpy as np
import pytest

from delaytrim import dnl
from delaytrim.waves import MeasureError

VDD = 0.9
STEP = 5e-9
FIRST_FALL = 10e-6
PERIOD = 5e-6
LOW = 3.5e-6
START_DELAY = 40e-9
IDEAL = 500e-9 + np.arange(16) * 2000e-9 / 15


def trapezoids(time, pulses, edge=10e-9):
    """0 to VDD pulses with linear edges, so that sampled crossings fall exactly on the edges."""
    points = [(time[0], 0.0)]
    for start, width in sorted(pulses):
        points += [(start - edge / 2, 0.0), (start + edge / 2, VDD),
                   (start + width - edge / 2, VDD), (start + width + edge / 2, 0.0)]
    points.append((time[-1], 0.0))
    edges, levels = zip(*points)
    return np.interp(time, edges, levels)


def record(tmp_path, widths=IDEAL, extra=(), ready_from=0.0, falls=16):
    """A dnl.dat with PHASE low for 3.5 us of every 5 us and one pulse per window."""
    end = FIRST_FALL + falls * PERIOD
    time = np.arange(0, end + STEP / 2, STEP)
    lows = [(FIRST_FALL + index * PERIOD, LOW) for index in range(falls)]
    phase = VDD - trapezoids(time, lows)
    pulses = [(FIRST_FALL + index * PERIOD + START_DELAY, width)
              for index, width in enumerate(widths) if width is not None]
    pmos_on = trapezoids(time, pulses + list(extra))
    ready = np.where(time >= ready_from, VDD, 0.0)
    vdd = np.full(time.size, VDD)
    columns = []
    for signal in (pmos_on, phase, ready, vdd):
        columns += [time, signal]
    path = tmp_path / "dnl.dat"
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def figures_of(path):
    return dnl.evaluate(dnl.read_table(path, dnl.COLUMNS))


def with_step(step_index, change, widths=IDEAL):
    """Widths with the step from code step_index to step_index + 1 changed by change."""
    widths = np.array(widths, dtype=float)
    widths[step_index + 1:] += change
    return widths


def test_ideal_widths(tmp_path):
    figures = figures_of(record(tmp_path))
    for code in range(16):
        assert figures[f"width_ns_{code:02d}"] == pytest.approx(IDEAL[code] * 1e9, abs=0.01)
    assert figures["mean_step_ns"] == pytest.approx(133.33, abs=0.01)
    assert figures["dnl_max_lsb"] < 1e-4
    assert figures["min_step_ns"] == pytest.approx(133.33, abs=0.01)


def test_known_dnl(tmp_path):
    # step 7 to 8 is 200 ns among 133.3 ns steps: mean 137.8 ns, DNL 200 / 137.8 - 1 = 0.452
    figures = figures_of(record(tmp_path, with_step(7, 66.67e-9)))
    assert figures["dnl_max_lsb"] == pytest.approx(0.4516, abs=1e-3)
    assert figures["min_step_ns"] == pytest.approx(133.33, abs=0.01)


def test_negative_step_keeps_its_sign(tmp_path):
    # step 3 to 4 is -50 ns
    figures = figures_of(record(tmp_path, with_step(3, -183.33e-9)))
    assert figures["min_step_ns"] == pytest.approx(-50, abs=0.01)
    assert figures["dnl_max_lsb"] > 1.3


@pytest.mark.parametrize("early, late", [(1, 12), (12, 1)])
def test_worst_step_in_either_order(tmp_path, early, late):
    # one step 60 ns long, one 60 ns short: the long one is the worst DNL, the short one the smallest step
    widths = with_step(late, -60e-9, with_step(early, 60e-9))
    figures = figures_of(record(tmp_path, widths))
    assert figures["dnl_max_lsb"] == pytest.approx(0.45, abs=1e-3)
    assert figures["min_step_ns"] == pytest.approx(73.33, abs=0.01)


def test_step_errors_of_a_long_step(tmp_path):
    # step 7 to 8 is 200 ns among 133.3 ns steps, mean 137.8 ns: +0.452 there, -0.032 elsewhere
    figures = figures_of(record(tmp_path, with_step(7, 66.67e-9)))
    assert figures["step_07_lsb"] == pytest.approx(0.4516, abs=1e-3)
    assert figures["step_06_lsb"] == pytest.approx(-0.0323, abs=1e-3)
    assert figures["step_08_lsb"] == pytest.approx(-0.0323, abs=1e-3)
    assert len([name for name in figures if name.startswith("step_")]) == 15


def test_step_errors_keep_their_sign():
    # step 3 to 4 is 50 ns short, and the last step 50 ns long, so the mean stays 133.3 ns
    width = np.arange(16) * 133.333e-9 + 500e-9
    width[4:15] -= 50e-9
    errors = dnl.step_errors(width)
    assert errors["step_03_lsb"] == pytest.approx(-0.375, abs=1e-3)
    assert errors["step_14_lsb"] == pytest.approx(0.375, abs=1e-3)
    assert errors["step_07_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_step_errors_need_sixteen_widths():
    with pytest.raises(MeasureError, match="widths"):
        dnl.step_errors(np.arange(15) * 133e-9)


def test_widths_that_ignore_code(tmp_path):
    with pytest.raises(MeasureError, match="mean step"):
        figures_of(record(tmp_path, np.full(16, 15e-9) + np.arange(16) * 0.04e-9))


def test_missing_pulse(tmp_path):
    widths = list(IDEAL)
    widths[5] = None
    with pytest.raises(MeasureError, match="code 5"):
        figures_of(record(tmp_path, widths))


def test_extra_pulse_in_a_window(tmp_path):
    second = (FIRST_FALL + 9 * PERIOD + 3e-6, 100e-9)
    with pytest.raises(MeasureError, match="code 9"):
        figures_of(record(tmp_path, extra=[second]))


def test_extra_pulse_while_phase_is_high(tmp_path):
    stray = (FIRST_FALL + 4 * PERIOD + 4e-6, 100e-9)
    with pytest.raises(MeasureError, match="17 pulses"):
        figures_of(record(tmp_path, extra=[stray]))


def test_missing_phase_window(tmp_path):
    with pytest.raises(MeasureError, match="15 PHASE falls"):
        figures_of(record(tmp_path, widths=IDEAL[:15], falls=15))


def test_ready_low(tmp_path):
    with pytest.raises(MeasureError, match="READY"):
        figures_of(record(tmp_path, ready_from=FIRST_FALL + 1e-6))


def test_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dnl.main() != 0
    assert "missing" in capsys.readouterr().err


def test_garbled_file(tmp_path, monkeypatch):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dnl.main() != 0


def test_short_rows(tmp_path, monkeypatch):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:6])
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dnl.main() != 0


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    record(tmp_path, with_step(7, 66.67e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dnl.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len([name for name in printed if name.startswith("width_ns_")]) == 16
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.4516, abs=1e-3)
    assert float(printed["width_ns_15"]) == pytest.approx(2566.67, abs=0.01)
