import numpy as np
import pytest

from delaytrim import startup
from delaytrim.waves import MeasureError

VDD = 0.9
STEP = 50e-9
END = 300e-6


def settling(time, final, start, tau):
    """Zero until start, then an exponential approach to final."""
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def write_record(path, ix, ih, ib, ready, vdd, time):
    columns = []
    for signal in (ix, ih, ib, ready, vdd):
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def record(tmp_path, ix=None, ih=None, ib=None, ready=None):
    time = np.arange(0, END + STEP / 2, STEP)
    if ix is None:
        ix = settling(time, 40e-9, 10e-6, 5e-6)
    if ih is None:
        ih = settling(time, 100e-9, 10e-6, 5e-6)
    if ib is None:
        ib = settling(time, 100e-9, 10e-6, 5e-6)
    if ready is None:
        ready = np.where(time > 30e-6, VDD, 0.0)
    vdd = np.minimum(time / 10e-6, 1.0) * VDD
    path = tmp_path / "startup.dat"
    signals = [signal(time) if callable(signal) else signal for signal in (ix, ih, ib)]
    write_record(path, *signals, ready, vdd, time)
    return path


def figures_of(path):
    return startup.evaluate(startup.read_table(path, startup.COLUMNS))


def test_known_settle_time(tmp_path):
    figures, failures = figures_of(record(tmp_path))
    # 1% is reached ln(100) time constants after the start
    assert figures["settle_us"] == pytest.approx(10 + 5 * np.log(100), abs=0.1)
    assert figures["ix_final_na"] == pytest.approx(40, rel=1e-3)
    assert figures["ih_final_na"] == pytest.approx(100, rel=1e-3)
    assert figures["ib_final_na"] == pytest.approx(100, rel=1e-3)
    assert failures == []


def test_worst_current_is_taken_either_way(tmp_path):
    slow_ix = lambda time: settling(time, 40e-9, 10e-6, 12e-6)
    slow_ih = lambda time: settling(time, 100e-9, 10e-6, 12e-6)
    expected = 10 + 12 * np.log(100)

    figures, _ = figures_of(record(tmp_path, ix=slow_ix))
    assert figures["settle_us"] == pytest.approx(expected, abs=0.1)

    figures, _ = figures_of(record(tmp_path, ih=slow_ih))
    assert figures["settle_us"] == pytest.approx(expected, abs=0.1)

    figures, _ = figures_of(record(tmp_path, ib=slow_ih))
    assert figures["settle_us"] == pytest.approx(expected, abs=0.1)


def test_overshoot_counts_until_it_is_back_in_band(tmp_path):
    # 40 nA with a decaying 20 nA overshoot: inside 1% once 20*exp(-t/4us) < 0.4
    overshoot = lambda time: np.where(time < 10e-6, 0.0, 40e-9 + 20e-9 * np.exp(-(time - 10e-6) / 4e-6))
    fast_ih = lambda time: settling(time, 100e-9, 10e-6, 1e-6)
    figures, failures = figures_of(record(tmp_path, ix=overshoot, ih=fast_ih, ib=fast_ih))
    assert figures["settle_us"] == pytest.approx(10 + 4 * np.log(50), abs=0.1)
    assert failures == []


def test_stuck_core_fails_though_it_settles(tmp_path):
    leakage = lambda time: np.full_like(time, 0.8e-12)
    figures, failures = figures_of(record(tmp_path, ix=leakage))
    assert figures["settle_us"] < 100
    assert len(failures) == 1 and "ix" in failures[0]


def test_runaway_core_fails(tmp_path):
    runaway = lambda time: settling(time, 1e-6, 10e-6, 5e-6)
    _, failures = figures_of(record(tmp_path, ih=runaway))
    assert len(failures) == 1 and "ih" in failures[0]


def test_stuck_comparator_bias_fails(tmp_path):
    _, failures = figures_of(record(tmp_path, ib=lambda time: np.full_like(time, 2e-12)))
    assert len(failures) == 1 and "ib" in failures[0]


def test_ready_low_at_end_fails(tmp_path):
    time = np.arange(0, END + STEP / 2, STEP)
    ready = np.where((time > 30e-6) & (time < 250e-6), VDD, 0.0)
    figures, failures = figures_of(record(tmp_path, ready=ready))
    assert figures["ready_end_v"] == pytest.approx(0.0)
    assert len(failures) == 1 and "READY" in failures[0]


def test_current_still_creeping_settles_late(tmp_path):
    creeping = lambda time: 40e-9 * time / END
    figures, _ = figures_of(record(tmp_path, ix=creeping))
    assert figures["settle_us"] > 290


def test_current_leaving_its_band_at_the_end_raises(tmp_path):
    time = np.arange(0, END + STEP / 2, STEP)
    jumping = settling(time, 40e-9, 10e-6, 5e-6)
    jumping[-1] *= 1.2
    with pytest.raises(MeasureError):
        figures_of(record(tmp_path, ix=jumping))


def test_missing_record_raises(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path / "startup.dat")


def test_garbled_record_raises(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures_of(path)


def test_missing_column_raises(tmp_path):
    path = record(tmp_path)
    rows = [line.split()[:8] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError):
        figures_of(path)


def test_main_exits_non_zero_on_a_stuck_core(tmp_path, monkeypatch, capsys):
    record(tmp_path, ih=lambda time: np.full_like(time, 1e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1
    printed = capsys.readouterr().out
    assert "settle_us = " in printed and "ih_final_na = " in printed


def test_main_passes_a_good_record(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    assert "ready_end_v = 0.9" in capsys.readouterr().out
