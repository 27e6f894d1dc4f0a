import subprocess

import pytest

from delaytrim import pulse_run, waves


def test_deck_watches_the_rails():
    text = pulse_run.deck([0, 15], 3, "header.spice", "cells.spice", "/root")
    lines = text.splitlines()
    assert waves.RAIL_SOURCE in lines
    watch = lines.index(waves.RAIL_WATCH[0])
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    write = next(index for index, line in enumerate(lines) if line.startswith("wrdata "))
    assert watch < tran < lines.index(waves.RAIL_CHECK[0]) < write


def fake_ngspice(log_text, code):
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, code)
    return run


def test_rail_stop_names_the_time(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice(
        "rail: VTH reads 1.83 V at 91.2 us, outside the rails\n", 1))
    with pytest.raises(waves.MeasureError, match="VTH reads 1.83 V at 91.2 us"):
        pulse_run.widths_ns(tmp_path, [0, 15], 3, "header.spice", "cells.spice", "/root", vdd=0.9)


def test_other_ngspice_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice("Error: no such vector\n", 1))
    with pytest.raises(waves.MeasureError, match="ngspice failed"):
        pulse_run.widths_ns(tmp_path, [0, 15], 3, "header.spice", "cells.spice", "/root", vdd=0.9)


@pytest.mark.parametrize("line, sample", [(".param MC_MM_SWITCH=0", False), (".param mc_mm_switch = 1", True)])
def test_mismatch_read_from_the_header(tmp_path, line, sample):
    (tmp_path / "header.spice").write_text(f"* slow\n{line}\n.param MC_PR_SWITCH=0\n")
    assert pulse_run.mismatch_on(tmp_path / "header.spice") is sample


@pytest.mark.parametrize("text", ["* slow\n", ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n",
                                  ".param MC_MM_SWITCH=on\n"])
def test_header_without_a_clear_switch_fails(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(waves.MeasureError, match="neither nominal nor a sample"):
        pulse_run.mismatch_on(tmp_path / "header.spice")


def widths_at(trim_code, scale=1.0):
    """Widths at codes 0 and 15 of a die whose ideal TRIM 7 gives the targets, at another TRIM."""
    from delaytrim import trim
    step = 2000.0 / 15 * scale * trim.ratio(trim_code) / trim.ratio(7)
    delay = 500.0 - 2000.0 / 15 * trim.N0
    return step * trim.N0 + delay, step * (trim.N0 + 15) + delay


def test_corner_trim_finds_the_die_own_trim():
    assert pulse_run.corner_trim(*widths_at(2), 2) == 7
    assert pulse_run.corner_trim(*widths_at(12), 12) == 7


@pytest.mark.parametrize("ran", [7 - pulse_run.FIT_CODES, 7 + pulse_run.FIT_CODES])
def test_fit_passes_within_the_slack_in_both_directions(ran):
    assert pulse_run.check_fit(*widths_at(ran), ran) == 7


@pytest.mark.parametrize("ran", [6 - pulse_run.FIT_CODES, 8 + pulse_run.FIT_CODES])
def test_stale_trim_fails(ran):
    with pytest.raises(waves.MeasureError, match="stale"):
        pulse_run.check_fit(*widths_at(ran), ran)


def test_garbled_widths_fail():
    with pytest.raises(waves.MeasureError):
        pulse_run.check_fit(2500.0, 500.0, 7)
