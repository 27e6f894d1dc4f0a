import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "verify"))
import simulate  # noqa: E402

OUTPUT = """dnl fast_cold: width_ns_00=407.43, width_ns_01=510.61, dnl_max_lsb=0.015553
dnl slow: width_ns_00=603.42, width_ns_01=759.85, dnl_max_lsb=0.013423
Not a sign-off. Schematic of iref; runs in build/x
"""


def test_figures_of_one_corner():
    assert simulate.figures(OUTPUT, "dnl", "slow") == {"width_ns_00": 603.42, "width_ns_01": 759.85,
                                                        "dnl_max_lsb": 0.013423}
    assert simulate.figures(OUTPUT, "dnl", "fast_cold")["width_ns_01"] == 510.61


def test_missing_bench_or_corner_fails():
    with pytest.raises(simulate.RunError):
        simulate.figures(OUTPUT, "dnl", "tt")
    with pytest.raises(simulate.RunError):
        simulate.figures(OUTPUT, "trim", "slow")


def test_figure_printed_twice_gives_its_range():
    found = simulate.figures("latch tt: toff=6.3715e-08..6.3719e-08, threshold_ma=0.013\n", "latch", "tt")
    assert found == {"toff": (6.3715e-08, 6.3719e-08), "threshold_ma": 0.013}
    with pytest.raises(simulate.RunError):
        simulate.figures("latch tt: toff=6.3e-08..late\n", "latch", "tt")


def test_garbled_figure_fails():
    with pytest.raises(simulate.RunError):
        simulate.figures("dnl slow: width_ns_00=603.42, broken\n", "dnl", "slow")
    with pytest.raises(simulate.RunError):
        simulate.figures("dnl slow: width_ns_00=six\n", "dnl", "slow")


def test_shortened_line_is_completed_from_the_run_log(tmp_path):
    line = "dnl fs: trim_code=6, step_08_lsb=-0.001944, step_09_lsb=0.0016763 and 2 more\n"
    log = tmp_path / "command.log"
    log.write_text("trim_code = 6\nstep_08_lsb = -0.001944\nstep_09_lsb = 0.0016763\n"
                   "step_10_lsb = -0.00118222\nstep_11_lsb = -0.000777208\n")
    found = simulate.figures(line, "dnl", "fs", log)
    assert found["step_09_lsb"] == 0.0016763
    assert found["step_11_lsb"] == -0.000777208
    assert len(found) == 5


def test_shortened_line_without_its_figures_fails(tmp_path):
    line = "dnl fs: trim_code=6, step_09_lsb=0.0016763 and 2 more\n"
    with pytest.raises(simulate.RunError):
        simulate.figures(line, "dnl", "fs")
    log = tmp_path / "command.log"
    log.write_text("trim_code = 6\nstep_09_lsb = 0.0016763\nstep_10_lsb = -0.00118222\n")
    with pytest.raises(simulate.RunError):
        simulate.figures(line, "dnl", "fs", log)


def test_config_round_trip(tmp_path, monkeypatch):
    import tomllib
    corner = dict(simulate.locked_corners()["slow"], name="slow_copy")
    path = simulate.write_config("test_round_trip", [corner], [{"name": "x", "deck": "benches/x.sp", "minutes": 5}])
    try:
        loaded = tomllib.loads(path.read_text())
    finally:
        path.unlink()
    assert loaded["corner"][0]["name"] == "slow_copy" and loaded["corner"][0]["params"] == {"vout": 1.0}
    assert loaded["bench"][0] == {"name": "x", "deck": "benches/x.sp", "minutes": 5}
    assert loaded["library"]["cells"] == tomllib.loads(simulate.PROJECT_CONFIG.read_text())["library"]["cells"]
