import numpy as np
import pytest

from delaytrim import first_pulse, waves
from delaytrim.waves import MeasureError

VDD = 0.9
EDGE = 2e-9
READY = 30e-6
PERIOD = 6e-6
LOW = 4.5e-6
DELAY = 20e-9
END = 110e-6
SETTLED = [505e-9] * 3


def falls(count):
    return [READY + 0.1e-6 + index * PERIOD for index in range(count)]


def pulse_points(starts, widths):
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        points += [(start, 0.0), (start + EDGE, VDD), (start + width, VDD), (start + width + EDGE, 0.0)]
    points.append((END, 0.0))
    return points


def phase_points(fall_times):
    points = [(0.0, 0.0), (10e-6, VDD)]
    for fall in fall_times:
        points += [(fall, VDD), (fall + EDGE, 0.0), (fall + LOW, 0.0), (fall + LOW + EDGE, VDD)]
    points.append((END, VDD))
    return points


def record(tmp_path, widths, starts=None, ready=None):
    """A run with a pulse on each of its 13 PHASE falls, the widths after those given at 505 ns."""
    fall_times = falls(13)
    if starts is None:
        widths = list(widths) + [505e-9] * (len(fall_times) - len(widths))
        starts = [fall + DELAY for fall in fall_times]
    if ready is None:
        ready = [(0.0, 0.0), (READY - EDGE / 2, 0.0), (READY + EDGE / 2, VDD), (END, VDD)]
    supply = [(0.0, 0.0), (10e-6, VDD), (END, VDD)]
    signals = [pulse_points(starts, widths), phase_points(fall_times), ready, supply,
               [(0.0, 0.0), (END, 0.16)]]
    breaks = [when for points in signals for when, _ in points]
    time = np.unique(np.concatenate([np.linspace(0, END, 4001), breaks]))
    columns = []
    for points in signals:
        when, value = zip(*points)
        columns += [time, np.interp(time, when, value)]
    path = tmp_path / "first_pulse.dat"
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def figures_of(path):
    return first_pulse.evaluate(waves.read_table(path, first_pulse.COLUMNS))


def test_known_error_of_a_long_first_pulse(tmp_path):
    figures, failures = figures_of(record(tmp_path, [520e-9, 510e-9] + SETTLED))
    assert failures == []
    assert figures["width_error_pct"] == pytest.approx(15 / 505 * 100, rel=1e-3)
    assert figures["first_width_ns"] == pytest.approx(520, abs=0.01)
    assert figures["second_width_ns"] == pytest.approx(510, abs=0.01)
    assert figures["settled_width_ns"] == pytest.approx(505, abs=0.01)
    assert figures["ready_us"] == pytest.approx(30, abs=1e-3)
    assert figures["lead_ns"] == pytest.approx(101, abs=1)
    assert figures["pulses"] == 13


def test_short_first_pulse_counts_the_same(tmp_path):
    long_figures, _ = figures_of(record(tmp_path, [520e-9] + SETTLED))
    short_figures, _ = figures_of(record(tmp_path, [490e-9] + SETTLED))
    assert long_figures["width_error_pct"] == pytest.approx(short_figures["width_error_pct"], rel=1e-3)


def test_pulse_before_ready_fails(tmp_path):
    widths = [1e-6, 520e-9] + [505e-9] * 12
    starts = [20e-6] + [fall + DELAY for fall in falls(13)]
    _, failures = figures_of(record(tmp_path, widths, starts))
    assert len(failures) == 1 and "before" in failures[0]


def test_no_pulse_on_the_first_fall_raises(tmp_path):
    widths = [505e-9] * 12
    starts = [fall + DELAY for fall in falls(13)[1:]]
    with pytest.raises(MeasureError, match="first PHASE fall"):
        figures_of(record(tmp_path, widths, starts))


def test_missing_later_pulse_fails(tmp_path):
    widths = [520e-9] + [505e-9] * 11
    starts = [fall + DELAY for index, fall in enumerate(falls(13)) if index != 3]
    _, failures = figures_of(record(tmp_path, widths, starts))
    assert len(failures) == 1 and "0 pulses" in failures[0]


def test_unsettled_run_raises(tmp_path):
    widths = [560e-9 - index * 4e-9 for index in range(13)]
    with pytest.raises(MeasureError, match="not settled"):
        figures_of(record(tmp_path, widths))


def test_too_few_pulses_raises(tmp_path):
    fall_times = falls(13)
    with pytest.raises(MeasureError, match="at least"):
        figures_of(record(tmp_path, [520e-9, 505e-9, 505e-9], [fall + DELAY for fall in fall_times[:3]]))


def test_ready_that_never_rises_raises(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(record(tmp_path, [520e-9] + SETTLED, ready=[(0.0, 0.0), (END, 0.0)]))


def test_ready_falling_again_fails(tmp_path):
    ready = [(0.0, 0.0), (READY, 0.0), (READY + EDGE, VDD), (90e-6, VDD), (90e-6 + EDGE, 0.0), (END, 0.0)]
    _, failures = figures_of(record(tmp_path, [520e-9] + SETTLED, ready=ready))
    assert any("READY falls" in reason for reason in failures)


def test_missing_and_garbled_records_raise(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path / "first_pulse.dat")
    path = record(tmp_path, [520e-9] + SETTLED)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures_of(path)


def test_main_prints_and_passes(tmp_path, monkeypatch, capsys):
    record(tmp_path, [520e-9] + SETTLED)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert first_pulse.main() == 0
    assert "width_error_pct = 2.970" in capsys.readouterr().out
