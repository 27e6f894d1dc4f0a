import subprocess

import numpy as np
import pytest

from delaytrim import waves


def square(edges, end=10.0, points=2001):
    time = np.linspace(0, end, points)
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = 1.0
    return time, level


def test_pulse_widths_known():
    time, level = square([(1.0, 3.0), (5.0, 8.5)])
    (start0, width0), (start1, width1) = waves.pulses(time, level, 0.5)
    assert start0 == pytest.approx(1.0, abs=0.01)
    assert width0 == pytest.approx(2.0, abs=0.01)
    assert width1 == pytest.approx(3.5, abs=0.01)


def test_record_starting_high_skips_the_partial_pulse():
    time, level = square([(0.0, 2.0), (4.0, 5.0)])
    assert [round(width, 2) for _, width in waves.pulses(time, level, 0.5)] == [1.0]


def test_record_ending_high_fails():
    time, level = square([(1.0, 2.0), (8.0, 12.0)])
    with pytest.raises(waves.MeasureError):
        waves.pulses(time, level, 0.5)


def test_crossing_interpolates_and_knows_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert waves.crossings(time, signal, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, signal, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        waves.crossings(time, signal, 0.25, "up")


def test_value_outside_record_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(waves.MeasureError):
        waves.value_at(time, time, 2.0)


def test_read_table(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0 1 0 5\n 1 2 1 6\n 2 3 2 7\n")
    table = waves.read_table(path, ["a", "b"])
    assert list(table["a"]) == [1, 2, 3]
    assert list(table["b"]) == [5, 6, 7]


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", "0 1 0 nan\n1 2 1 3\n",
                                  "1 1 1 1\n0 2 0 2\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_table(path, ["a", "b"])


def test_read_table_missing(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_table(tmp_path / "none.dat", ["a"])


def rail_deck(vth_source):
    """A tiny deck with the timer decks' VTH watch on a driven xtimer.vth."""
    return "\n".join([
        "rail watch",
        ".param vdd=0.9",
        waves.RAIL_SOURCE,
        ".subckt timer",
        f"Vvth vth 0 {vth_source}",
        "Rvth vth 0 1k",
        ".ends",
        "xtimer timer",
        f".save {waves.RAIL_SAVES}",
        ".control",
        *waves.RAIL_WATCH,
        "tran 10n 100u",
        *waves.RAIL_CHECK,
        'echo "finished"',
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("level, reading", [(1.05, "1.05"), (-0.15, "-0.15")])
def test_rail_watch_stops_the_run_and_names_the_time(tmp_path, level, reading):
    (tmp_path / "run.sp").write_text(rail_deck(f"pwl(0 0.1 40u 0.1 40.01u {level})"))
    with open(tmp_path / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT)
    assert done.returncode == 1
    message = waves.rail_message(tmp_path / "run.log")
    assert message.startswith(f"VTH reads {reading}")
    time_us = float(message.split(" at ")[1].split()[0])
    assert 40.0 < time_us < 40.02
    assert "finished" not in (tmp_path / "run.log").read_text()


def test_rail_watch_lets_a_run_inside_the_rails_finish(tmp_path):
    (tmp_path / "run.sp").write_text(rail_deck("pwl(0 0 50u 0.95 100u -0.05)"))
    with open(tmp_path / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT)
    assert done.returncode == 0
    assert waves.rail_message(tmp_path / "run.log") is None
    assert "finished" in (tmp_path / "run.log").read_text()


def test_rail_message_without_log_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="missing"):
        waves.rail_message(tmp_path / "run.log")
