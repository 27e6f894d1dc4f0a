import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "verify"))
import loop_mismatch  # noqa: E402
import simulate  # noqa: E402


def run_folder(tmp_path, log, cpu=None):
    run = tmp_path / "slow_late_sample_2"
    run.mkdir()
    (run / "command.log").write_text(log)
    if cpu is not None:
        (run / "cpu.txt").write_text(f"cpu_s = {cpu}\n")
    return run


def test_run_with_figures(tmp_path):
    run = run_folder(tmp_path, "trim_code = 2\nready_us = 50.52\nsettle_cycles = 9\niturnoff_ma = 0.9422\n", 301.5)
    figures, reason, cpu = loop_mismatch.result(run)
    assert reason is None
    assert figures["settle_cycles"] == "9"
    assert figures["iturnoff_ma"] == "0.9422"
    assert cpu == "301.5"


def test_failed_run_keeps_its_message(tmp_path):
    log = ("trim_code = 2\n"
           "loop: VTH reads 1.83 V at 372.61 us, outside the rails in /build/loop\n")
    figures, reason, cpu = loop_mismatch.result(run_folder(tmp_path, log, 95.0))
    assert reason.startswith("loop: VTH reads 1.83 V at 372.61 us")
    assert figures == {"trim_code": "2"}


def test_failed_run_without_a_bench_message_gives_the_last_line(tmp_path):
    figures, reason, cpu = loop_mismatch.result(run_folder(tmp_path, "Traceback\nKeyError: 'SIGNOFF_VTEG'\n"))
    assert reason == "KeyError: 'SIGNOFF_VTEG'"
    assert cpu == "not written"


def test_missing_log_fails(tmp_path):
    with pytest.raises(simulate.RunError, match="missing"):
        loop_mismatch.result(tmp_path)
