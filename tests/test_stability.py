import math

import numpy as np
import pytest

from delaytrim import stability
from delaytrim.waves import MeasureError

NETLIST = """* iref
.subckt iref VDD VSS IX_DAC IH_RAMP IB_CMP READY
XMnx1 gate_nx gate_nx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=14
XMpx1 gate_nx gate_px VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpx2 gate_px gate_px VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8
XMph1 gate_nh gate_ph VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8
XMph2 gate_ph gate_ph VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8
XMinjx gate_px start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XRx1 tail_x rx1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
.ends iref
.subckt dac VDD VSS IBIAS
XMD0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10
.ends dac
"""


def gains(xhp, hp, points=50, phase=0.0):
    frequency = np.logspace(-1, 9, points)
    shifted = np.full(points, phase)
    return {"xhp": (frequency, np.asarray(xhp), shifted), "hp": (frequency, np.asarray(hp), np.zeros(points))}


def rolling_off(dc, pole, points=50):
    frequency = np.logspace(-1, 9, points)
    return dc / np.abs(1 + 1j * frequency / pole)


def test_opened_netlist_moves_one_gate_in_each_core():
    text, drains = stability.open_loops(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt iref_open VDD VSS IX_DAC IH_RAMP IB_CMP READY loop_xhp replica_xhp loop_hp replica_hp start"
    assert lines[-1] == ".ends iref_open"
    assert drains == {"xhp": "gate_nx", "hp": "gate_nh"}
    assert "XMpx1 gate_nx loop_xhp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58" in lines
    assert "XMpx1_replica replica_xhp gate_px VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58" in lines
    assert "XMph1 gate_nh loop_hp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8" in lines
    # the diodes and the rest of the cell are untouched, and no other cell is copied
    assert "XMpx2 gate_px gate_px VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8" in lines
    assert "XMinjx gate_px start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1" in lines
    assert not any("XMD0" in line for line in lines)


def test_two_mirror_devices_on_a_diode_fail():
    doubled = NETLIST.replace("XMph2", "XMph1b gate_nh gate_ph VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8\nXMph2")
    with pytest.raises(MeasureError):
        stability.open_loops(doubled)


def test_missing_cell_or_mirror_fails():
    with pytest.raises(MeasureError):
        stability.open_loops(NETLIST.replace(".subckt iref ", ".subckt iref2 "))
    with pytest.raises(MeasureError):
        stability.open_loops(NETLIST.replace("XMpx1 gate_nx gate_px", "XMpx1 gate_nx gate_nx"))
    with pytest.raises(MeasureError):
        stability.open_loops(NETLIST.replace(".ends iref\n", ""))


def test_known_margin():
    # a loop gain of 1/(1 + ln 8) with one pole: the margin is its DC value, 9.77 dB
    dc = 1 / (1 + math.log(8))
    figures, failures = stability.evaluate({"xhp": (0.4, 0.4), "hp": (0.5, 0.5)},
                                           gains(rolling_off(dc, 1e3), rolling_off(dc, 1e4)))
    assert figures["gain_margin_db"] == pytest.approx(9.77, abs=0.01)
    assert figures["dc_gain_xhp_db"] == pytest.approx(-9.77, abs=0.01)
    assert failures == []


def test_peaking_sets_the_margin():
    magnitude = rolling_off(0.3, 1e5)
    magnitude[30] = 0.7
    figures, _ = stability.evaluate({"xhp": (0.4, 0.4), "hp": (0.5, 0.5)},
                                    gains(magnitude, rolling_off(0.3, 1e5)))
    assert figures["gain_margin_xhp_db"] == pytest.approx(-20 * math.log10(0.7))
    assert figures["peak_xhp_hz"] == pytest.approx(np.logspace(-1, 9, 50)[30])


def test_worst_core_is_taken_either_way():
    low, high = rolling_off(0.2, 1e3), rolling_off(0.5, 1e3)
    figures, _ = stability.evaluate({"xhp": (0.4, 0.4), "hp": (0.5, 0.5)}, gains(low, high))
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(0.5))
    figures, _ = stability.evaluate({"xhp": (0.4, 0.4), "hp": (0.5, 0.5)}, gains(high, low))
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(0.5))
    assert figures["gain_margin_hp_db"] == pytest.approx(-20 * math.log10(0.2))


def test_gain_above_one_gives_a_negative_margin():
    figures, _ = stability.evaluate({"xhp": (0.4, 0.4), "hp": (0.5, 0.5)},
                                    gains(rolling_off(1.5, 1e3), rolling_off(0.3, 1e3)))
    assert figures["gain_margin_db"] < 0


def test_operating_point_away_from_the_running_one_fails():
    _, failures = stability.evaluate({"xhp": (0.4, 0.4), "hp": (0.5, 0.52)},
                                     gains(rolling_off(0.3, 1e3), rolling_off(0.3, 1e3)))
    assert len(failures) == 1 and "hp" in failures[0]


def test_loop_out_of_phase_fails():
    _, failures = stability.evaluate({"xhp": (0.4, 0.4), "hp": (0.5, 0.5)},
                                     gains(rolling_off(0.3, 1e3), rolling_off(0.3, 1e3), phase=180.0))
    assert len(failures) == 1 and "xhp" in failures[0] and "positive" in failures[0]


def test_missing_core_fails():
    with pytest.raises(MeasureError):
        stability.evaluate({"xhp": (0.4, 0.4)}, {"xhp": gains(rolling_off(0.3, 1e3), [])["xhp"]})


def test_bad_gains_fail():
    with pytest.raises(MeasureError):
        stability.margin_db([])
    with pytest.raises(MeasureError):
        stability.margin_db([0.3, float("nan")])
    with pytest.raises(MeasureError):
        stability.margin_db([0.3, 0.0])


def test_gain_file_round_trip(tmp_path):
    frequency = np.logspace(-1, 9, 20)
    path = tmp_path / "gain_xhp.dat"
    phase = -np.arctan(frequency / 1e3)
    np.savetxt(path, np.column_stack([frequency, rolling_off(0.3, 1e3, 20), frequency, phase]))
    read_frequency, magnitude, degrees = stability.read_gain(path)
    assert read_frequency == pytest.approx(frequency)
    assert magnitude[0] == pytest.approx(0.3, rel=1e-6)
    assert degrees[-1] == pytest.approx(-90, abs=0.01)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        stability.read_gain(tmp_path / "gain_xhp.dat")
    with pytest.raises(MeasureError):
        stability.read_levels(tmp_path / "op.dat", ["xhp", "hp"])
    path = tmp_path / "op.dat"
    path.write_text(" 0.000000e+00  4.1e-01  0.000000e+00  4.x-01\n")
    with pytest.raises(MeasureError):
        stability.read_levels(path, ["xhp", "hp"])
    path.write_text(" 0.000000e+00  4.1e-01\n")
    with pytest.raises(MeasureError):
        stability.read_levels(path, ["xhp", "hp"])
    path.write_text(" 0.000000e+00  4.1e-01  0.000000e+00  5.2e-01\n")
    assert stability.read_levels(path, ["xhp", "hp"]) == {"xhp": 0.41, "hp": 0.52}
