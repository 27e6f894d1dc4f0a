import numpy as np
import pytest

from delaytrim import powerup, waves
from delaytrim.waves import MeasureError

VDD = 0.9
EDGE = 2e-9
END = 110e-6
PHASE_FALLS = [15e-6, 55e-6, 95e-6]
PHASE_RISES = [40e-6, 80e-6]


def pulse_train(starts, widths):
    """PWL breakpoints of 0-to-VDD pulses with EDGE transitions."""
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        points += [(start, 0.0), (start + EDGE, VDD), (start + width, VDD), (start + width + EDGE, 0.0)]
    points.append((END, 0.0))
    return points


def phase_points():
    points = [(0.0, VDD)]
    for fall, rise in zip(PHASE_FALLS, PHASE_RISES + [None]):
        points += [(fall, VDD), (fall + EDGE, 0.0)]
        if rise is not None:
            points += [(rise, 0.0), (rise + EDGE, VDD)]
    points.append((END, 0.0))
    return points


def sample(points, time):
    when, value = zip(*points)
    return np.interp(time, when, value)


def record(tmp_path, pulse_starts=(55.012e-6, 95.012e-6), ready_at=30e-6, width=1.5e-6,
           glitch=None, ramp_pulse=None):
    """A run with an optional READY glitch to 0.25 V near 4 us, a PHASE low inside it at
    glitch, and a pulse to 0.3 V at ramp_pulse, both with the supply near 0.36 V."""
    pulses = pulse_train(pulse_starts, [width] * len(pulse_starts))
    if ramp_pulse is not None:
        pulses[1:1] = [(ramp_pulse, 0.0), (ramp_pulse + EDGE, 0.3), (ramp_pulse + 0.3e-6, 0.3),
                       (ramp_pulse + 0.3e-6 + EDGE, 0.0)]
    if ready_at is None:
        ready = [(0.0, 0.0), (END, 0.0)]
    else:
        ready = [(0.0, 0.0), (ready_at, 0.0), (ready_at + EDGE, VDD), (END, VDD)]
    ready[1:1] = [(3e-6, 0.0), (3.2e-6, 0.25), (4.5e-6, 0.25), (4.7e-6, 0.0)]
    supply = [(0.0, 0.0), (10e-6, VDD), (END, VDD)]
    phase = phase_points()
    if glitch is not None:
        phase[1:1] = [(glitch, VDD), (glitch + EDGE, 0.0), (glitch + 0.4e-6, 0.0), (glitch + 0.4e-6 + EDGE, VDD)]
    breaks = [when for points in (pulses, ready, supply, phase) for when, _ in points]
    time = np.unique(np.concatenate([np.linspace(0, END, 2001), breaks]))
    columns = []
    for points in (phase, pulses, ready, supply):
        columns += [time, sample(points, time)]
    path = tmp_path / "powerup.dat"
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def figures_of(path):
    return powerup.evaluate(waves.read_table(path, powerup.COLUMNS))


def test_clean_power_up(tmp_path):
    figures, failures = figures_of(record(tmp_path))
    assert failures == []
    assert figures["pulses"] == 2
    assert figures["pulses_before_ready"] == 0
    assert figures["ready_us"] == pytest.approx(30.001, abs=1e-3)
    assert figures["first_pulse_us"] == pytest.approx(55.013, abs=1e-3)
    # both edges sliced at mid-rail: 12 ns apart
    assert figures["min_bbm_ns"] == pytest.approx(12, abs=0.1)
    assert figures["overlap_ns"] == 0
    assert figures["ramp_pulses"] == 0
    assert figures["glitch_phase_falls"] == 0


def test_phase_fall_inside_the_ready_glitch_is_counted(tmp_path):
    figures, failures = figures_of(record(tmp_path, glitch=3.8e-6))
    assert figures["glitch_phase_falls"] == 1
    assert failures == []
    # the same fall after the glitch has ended finds READY low
    figures, _ = figures_of(record(tmp_path, glitch=5.5e-6))
    assert figures["glitch_phase_falls"] == 0


def test_pulse_at_a_low_supply_fails(tmp_path):
    figures, failures = figures_of(record(tmp_path, glitch=3.8e-6, ramp_pulse=3.85e-6))
    # sliced at half the final supply the pulse is not seen
    assert figures["pulses_before_ready"] == 0
    assert figures["ramp_pulses"] == 1
    assert len(failures) == 1 and "supply ramp" in failures[0]


def test_pmos_on_floating_up_at_a_low_supply_is_no_pulse(tmp_path):
    # PMOS_ON at 0.2 V from the start, above half of a 0.36 V supply, but no rise in the low
    path = record(tmp_path, glitch=3.8e-6)
    rows = np.loadtxt(path)
    rows[:, 3] = np.where(rows[:, 2] < 10e-6, np.maximum(rows[:, 3], 0.2), rows[:, 3])
    np.savetxt(path, rows, fmt="%.12e")
    figures, failures = figures_of(path)
    assert figures["ramp_pulses"] == 0
    assert figures["glitch_phase_falls"] == 1
    assert failures == []


def test_smallest_bbm_is_taken_either_way(tmp_path):
    figures, _ = figures_of(record(tmp_path, pulse_starts=(55.012e-6, 95.025e-6)))
    assert figures["min_bbm_ns"] == pytest.approx(12, abs=0.1)
    figures, _ = figures_of(record(tmp_path, pulse_starts=(55.025e-6, 95.012e-6)))
    assert figures["min_bbm_ns"] == pytest.approx(12, abs=0.1)


def test_short_bbm_fails(tmp_path):
    figures, failures = figures_of(record(tmp_path, pulse_starts=(55.004e-6, 95.012e-6)))
    assert figures["min_bbm_ns"] == pytest.approx(4, abs=0.1)
    assert len(failures) == 1 and "break-before-make" in failures[0]


def test_pulse_on_a_fall_before_ready_fails(tmp_path):
    figures, failures = figures_of(record(tmp_path, pulse_starts=(15.012e-6, 55.012e-6, 95.012e-6)))
    assert figures["pulses_before_ready"] == 1
    assert figures["pulses_without_ready"] == 1
    assert figures["first_pulse_us"] == pytest.approx(15.013, abs=1e-3)
    assert len(failures) == 2


def test_pulse_while_phase_high_fails(tmp_path):
    figures, failures = figures_of(record(tmp_path, pulse_starts=(45e-6, 55.012e-6, 95.012e-6)))
    assert figures["pulses_outside_phase_low"] == 1
    assert figures["overlap_ns"] > 1000
    assert any("inside a PHASE low" in reason for reason in failures)


def test_ready_that_never_rises_raises(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(record(tmp_path, ready_at=None))


def test_no_pulse_raises(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(record(tmp_path, pulse_starts=()))


def test_missing_record_raises(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path / "powerup.dat")


def test_garbled_record_raises(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[50] = lines[50][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures_of(path)


def test_main_prints_and_passes(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerup.main() == 0
    printed = capsys.readouterr().out
    assert "pulses_before_ready = 0" in printed and "min_bbm_ns = 12" in printed
