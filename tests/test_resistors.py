import pytest

from delaytrim import resistors
from delaytrim.waves import MeasureError

IREF = """* a netlist
.subckt iref VDD VSS
XRh1 tail_h rh1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.87
XRhx1 rh8 rhx1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=57.47
XRhx2 rhx1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=57.47
XRohx1 roh8 rohx1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=55.6
XRohx2 rohx1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=55.6
XRx1 tail_x rx1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
.ends iref
.subckt ramp VDD VSS
XRhx1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends ramp
"""


def lengths(text, name):
    found = {}
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            subckt = words[1]
        if words and words[0] == name:
            found[subckt] = float(line.split("l=")[1].split()[0])
    return found


def test_card_factors_known_answers():
    assert resistors.factor("res_xhigh_po", 27) == pytest.approx(1.0)
    assert resistors.factor("res_xhigh_po", 70) == pytest.approx(0.94208, abs=1e-4)
    assert resistors.factor("res_xhigh_po", 0) == pytest.approx(1.04149, abs=1e-4)
    assert resistors.factor("res_high_po", 70) == pytest.approx(1.02406, abs=1e-4)
    assert resistors.factor("res_high_po", 0) == pytest.approx(0.98710, abs=1e-4)


def test_unknown_device_fails():
    with pytest.raises(MeasureError):
        resistors.factor("res_generic_nd", 70)


def test_share_scaled_in_iref_only():
    scaled = resistors.scale_share(IREF, 0.5)
    assert lengths(scaled, "XRhx1") == {"iref": pytest.approx(28.735), "ramp": pytest.approx(10)}
    assert lengths(scaled, "XRohx2")["iref"] == pytest.approx(27.8)
    assert lengths(scaled, "XRx1")["iref"] == pytest.approx(27.4)
    assert lengths(scaled, "XRh1")["iref"] == pytest.approx(59.87)


def test_missing_share_fails():
    text = IREF.replace("XRohx2 rohx1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=55.6\n", "")
    with pytest.raises(MeasureError, match="3 R_H share"):
        resistors.scale_share(text, 0.9)


def test_share_of_another_device_fails():
    text = IREF.replace("XRhx2 rhx1 VSS VSS sky130_fd_pr__res_xhigh_po", "XRhx2 rhx1 VSS VSS sky130_fd_pr__res_high_po")
    with pytest.raises(MeasureError, match="not res_xhigh_po"):
        resistors.scale_share(text, 0.9)
