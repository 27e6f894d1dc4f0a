import numpy as np
import pytest

from delaytrim import loop, waves

PERIOD = 40e-6
HIGH = 15e-6
SETTLED_60MV = [8, 8, 7, 6, 5, 4, 3, 2, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]


def record(codes, currents, step=10e-9, vout=1.0, vdd=0.9, skip=()):
    """A loop record: PHASE high for 15 us of every 40 us, one PMOS pulse of
    1 us in each low interval (none in the cycles listed in skip), CODE and the
    inductor current held constant over each cycle."""
    count = len(codes)
    time = np.arange(0, (count + 0.5) * PERIOD, step)
    number = (time // PERIOD).astype(int)
    cycle = np.minimum(number, count - 1)
    offset = time - number * PERIOD
    phase = np.where(offset < HIGH, vdd, 0.0)
    width = 0.5e-6 + 0.1e-6 * np.asarray(codes)[cycle]
    on = (offset >= HIGH + 50e-9) & (offset < HIGH + 50e-9 + width)
    for index in skip:
        on &= cycle != index
    on &= number < count
    pgate = np.where(on, 0.0, vout)
    return {
        "time": time,
        "current": np.asarray(currents, dtype=float)[cycle],
        "pgate": pgate,
        "phase": phase,
        "code": np.asarray(codes, dtype=float)[cycle],
        "supply": np.full(time.size, vdd),
        "vth": np.full(time.size, 0.1),
    }


def test_settles_after_nine_cycles_at_60mv():
    currents = [5e-3] * 8 + [0.4e-3, -0.9e-3] * 6
    result = loop.analyse(record(SETTLED_60MV, currents))
    assert list(result["codes"]) == SETTLED_60MV
    assert result["settle_cycles"] == 9
    assert result["iturnoff_ma"] == pytest.approx(0.9)


def test_settled_from_the_first_cycle():
    codes = [8, 8] + [9, 8] * 9
    result = loop.analyse(record(codes, [1e-3] * 20))
    assert result["settle_cycles"] == 1


def test_settle_index_not_one_off():
    codes = [8, 8, 9, 10, 11, 10, 11, 10, 11, 10, 11, 10, 11, 10, 11, 10, 11, 10, 11, 10]
    assert loop.settle_index(codes) == 3
    result = loop.analyse(record(codes, [1e-3] * 20))
    assert result["settle_cycles"] == 4


def test_dead_search_stuck_at_reset_code_fails():
    with pytest.raises(waves.MeasureError, match="from 8 to 8"):
        loop.analyse(record([8] * 20, [0.1e-3] * 20))


def test_saturated_search_is_live():
    codes = [8, 8, 7, 6, 5, 4, 3, 2, 1] + [0] * 11
    result = loop.analyse(record(codes, [-2e-3] * 20))
    assert result["settle_cycles"] == 9
    assert result["iturnoff_ma"] == pytest.approx(2.0)


def test_wandering_code_never_settles():
    codes = [8, 8] + [9, 10, 9, 8] * 4 + [9, 10]
    with pytest.raises(waves.MeasureError, match="never settles"):
        loop.analyse(record(codes, [1e-3] * 20))


def test_negative_current_counts_by_magnitude():
    currents = [5e-3] * 8 + [0.3e-3, -1.7e-3] * 6
    result = loop.analyse(record(SETTLED_60MV, currents))
    assert result["iturnoff_ma"] == pytest.approx(1.7)


@pytest.mark.parametrize("worst_cycle", [8, 19])
def test_worst_current_found_early_and_late(worst_cycle):
    currents = [9e-3] * 8 + [0.5e-3] * 12
    currents[worst_cycle] = 1.2e-3
    result = loop.analyse(record(SETTLED_60MV, currents))
    assert result["iturnoff_ma"] == pytest.approx(1.2)


def test_current_before_settling_is_left_out():
    currents = [0.2e-3] * 20
    currents[7] = -8e-3
    result = loop.analyse(record(SETTLED_60MV, currents))
    assert result["iturnoff_ma"] == pytest.approx(0.2)


def test_first_cycle_away_from_reset_code_fails():
    with pytest.raises(waves.MeasureError, match="not 8"):
        loop.analyse(record([7, 7] + [6, 7] * 9, [1e-3] * 20))


def test_missing_pulse_fails():
    with pytest.raises(waves.MeasureError, match="0 pulses"):
        loop.analyse(record(SETTLED_60MV, [1e-3] * 20, skip=[5]))


def test_short_record_fails():
    with pytest.raises(waves.MeasureError, match="7 cycles in the record"):
        loop.analyse(record(SETTLED_60MV[:7], [1e-3] * 7))


def test_run_ended_on_eight_held_cycles():
    currents = [5e-3] * 8 + [0.4e-3, -0.9e-3] * 4
    result = loop.analyse(record(SETTLED_60MV[:16], currents))
    assert len(result["codes"]) == 16
    assert result["settle_cycles"] == 9
    assert result["iturnoff_ma"] == pytest.approx(0.9)


def test_run_ended_on_seven_held_cycles_fails():
    with pytest.raises(waves.MeasureError, match="without 8 held"):
        loop.analyse(record(SETTLED_60MV[:15], [1e-3] * 15))


def test_whole_run_keeps_the_four_cycle_tail():
    codes = [8, 8, 7, 6, 5, 4, 3, 2, 1, 0, 1, 2, 3, 4, 5, 6, 7, 8, 7, 8]
    assert loop.analyse(record(codes, [1e-3] * 20))["settle_cycles"] == 17


def test_half_level_code_bit_fails():
    table = record(SETTLED_60MV, [1e-3] * 20)
    table["code"] = np.where(table["time"] > 5.5 * PERIOD, table["code"] + 0.5, table["code"])
    with pytest.raises(waves.MeasureError, match="CODE reads"):
        loop.analyse(table)


def test_threshold_outside_the_rails_fails():
    table = record(SETTLED_60MV, [1e-3] * 20)
    table["vth"] = np.where(table["time"] > 7.3 * PERIOD, 1.82, table["vth"])
    with pytest.raises(waves.MeasureError, match="outside the rails"):
        loop.analyse(table)


def write_table(path, table):
    columns = []
    for name in loop.NAMES:
        columns += [table["time"], table[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def write_log(path, end_us):
    path.write_text(f"Circuit: loop\nrun_end_us = {end_us} after 20 cycles\nngspice-45 done\n")


def test_run_end_read_from_the_log(tmp_path):
    write_log(tmp_path / "run.log", 680.51)
    assert loop.run_end(tmp_path / "run.log") == pytest.approx(680.51e-6)


@pytest.mark.parametrize("text", ["", "run_end_us = soon\n", "run_end_us = -3\n",
                                  "run_end_us = 600\nrun_end_us = 842\n"])
def test_run_end_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(waves.MeasureError):
        loop.run_end(tmp_path / "run.log")


def test_run_end_without_log_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="missing"):
        loop.run_end(tmp_path / "run.log")


def test_cut_drops_the_grid_past_the_end():
    table = record(SETTLED_60MV, [1e-3] * 20)
    table["pgate"] = np.where(table["time"] > 16.6 * PERIOD, 0.0, table["pgate"])
    short = loop.cut(table, 16.5 * PERIOD)
    assert short["time"][-1] <= 16.5 * PERIOD
    assert len(loop.analyse(short)["codes"]) == 16


def test_cut_before_the_record_fails():
    with pytest.raises(waves.MeasureError, match="no rows"):
        loop.cut(record(SETTLED_60MV, [1e-3] * 20), -1.0)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    currents = [5e-3] * 8 + [0.4e-3, -0.9e-3] * 6
    write_table(tmp_path / "loop.txt", record(SETTLED_60MV, currents, step=50e-9))
    write_log(tmp_path / "run.log", 842)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 0
    output = capsys.readouterr().out
    assert "code_cycle_01 = 8" in output
    assert "code_cycle_20 = 0" in output
    assert "settle_cycles = 9" in output
    assert "iturnoff_ma = 0.9000" in output


def test_main_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 1


def test_main_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "loop.txt").write_text("0 1 0 1 0 1\n1e-9 nan 1e-9 1 1e-9 0 1e-9 8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 1


def test_ready_rise_read_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("run_end_us = 680.5 after 16 cycles\nready_rise          =  5.052e-05\n")
    assert loop.ready_rise(tmp_path / "run.log") == pytest.approx(50.52e-6)


@pytest.mark.parametrize("text", ["run_end_us = 680.5\n", "ready_rise = late\n",
                                  "ready_rise = 5e-05\nready_rise = 6e-05\n", "ready_rise = -5e-05\n"])
def test_ready_rise_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(waves.MeasureError):
        loop.ready_rise(tmp_path / "run.log")
