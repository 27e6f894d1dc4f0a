import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from delaytrim import flow, gates
from delaytrim.flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def finished_run(work, drc_errors=2):
    """A run folder as the flow leaves it, from the case reports."""
    place = flow.folders(work)
    for folder in place.values():
        folder.mkdir(parents=True)
    route = json.loads((CASES / "5_2_route.json").read_text())
    route["detailedroute__route__drc_errors"] = drc_errors
    (place["logs"] / "5_2_route.json").write_text(json.dumps(route))
    shutil.copy(CASES / "6_report.json", place["logs"])
    shutil.copy(CASES / "2_1_floorplan.log", place["logs"])
    shutil.copy(CASES / "5_route_drc.rpt", place["reports"])
    shutil.copy(CASES / "6_finish.rpt", place["reports"])
    return place


# reports
def test_figures_of_a_finished_run(tmp_path):
    finished_run(tmp_path)
    assert flow.figures(tmp_path) == {"route_violations": 2, "setup_slack_ns": 4987.03, "hold_slack_ns": 0.261072}


def test_clean_route_has_an_empty_report(tmp_path):
    place = finished_run(tmp_path, drc_errors=0)
    (place["reports"] / "5_route_drc.rpt").write_text("")
    assert flow.figures(tmp_path)["route_violations"] == 0


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "2_1_floorplan.log"])
def test_missing_metrics_fail(tmp_path, name):
    place = finished_run(tmp_path)
    (place["logs"] / name).unlink()
    with pytest.raises(FlowError, match="missing"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_finish.rpt"])
def test_missing_reports_fail(tmp_path, name):
    place = finished_run(tmp_path)
    (place["reports"] / name).unlink()
    with pytest.raises(FlowError, match="missing"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("value", [None, "0.26", float("nan"), True])
def test_unreadable_slack_fails(tmp_path, value):
    place = finished_run(tmp_path)
    report = json.loads((CASES / "6_report.json").read_text())
    report["finish__timing__hold__ws"] = value
    (place["logs"] / "6_report.json").write_text(json.dumps(report))
    with pytest.raises(FlowError, match="finish__timing__hold__ws"):
        flow.figures(tmp_path)


def test_absent_slack_fails(tmp_path):
    place = finished_run(tmp_path)
    report = json.loads((CASES / "6_report.json").read_text())
    del report["finish__timing__setup__ws"]
    (place["logs"] / "6_report.json").write_text(json.dumps(report))
    with pytest.raises(FlowError, match="finish__timing__setup__ws"):
        flow.figures(tmp_path)


def test_truncated_metrics_fail(tmp_path):
    place = finished_run(tmp_path)
    text = (CASES / "6_report.json").read_text()
    (place["logs"] / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(FlowError, match="not JSON"):
        flow.figures(tmp_path)


def test_report_and_metric_must_agree(tmp_path):
    finished_run(tmp_path, drc_errors=0)
    with pytest.raises(FlowError, match="lists 2 violations"):
        flow.figures(tmp_path)


def test_unread_drc_report_fails(tmp_path):
    place = finished_run(tmp_path, drc_errors=0)
    (place["reports"] / "5_route_drc.rpt").write_text("Short at (20.1, 30.2) on met1\n")
    with pytest.raises(FlowError, match="lists no"):
        flow.figures(tmp_path)


def test_one_corner_alone_fails(tmp_path):
    place = finished_run(tmp_path)
    path = place["reports"] / "6_finish.rpt"
    path.write_text(path.read_text().replace("Corner: fast", "Corner: slow"))
    with pytest.raises(FlowError, match="no corner fast"):
        flow.figures(tmp_path)


def test_unconstrained_port_fails(tmp_path):
    place = finished_run(tmp_path)
    path = place["logs"] / "2_1_floorplan.log"
    warning = "Warning: There is 1 input port missing set_input_delay.\n"
    path.write_text(path.read_text().replace("number instances", warning + "number instances"))
    with pytest.raises(FlowError, match="missing set_input_delay"):
        flow.figures(tmp_path)


def test_log_without_check_setup_fails(tmp_path):
    place = finished_run(tmp_path)
    (place["logs"] / "2_1_floorplan.log").write_text("read_sdc 1_synth.sdc\n")
    with pytest.raises(FlowError, match="no check_setup"):
        flow.figures(tmp_path)


# ports
def test_rtl_ports():
    found = flow.ports((ROOT / "rtl" / "zcs_search.sv").read_text())
    assert ("input", "PHASE", None) in found
    assert ("input", "RST_N", None) in found
    assert ("output", "CODE", [0, 1, 2, 3]) in found


def test_netlist_ports_match_a_routed_case():
    routed = flow.ports((CASES / "routed.v").read_text())
    assert routed == [("input", "EARLY", None), ("input", "PHASE", None), ("input", "RST_N", None),
                      ("output", "CODE", [0, 1, 2, 3])]
    rtl = [("input", "PHASE", None), ("input", "RST_N", None), ("input", "EARLY", None), ("output", "CODE", [0, 1, 2, 3])]
    flow.same_ports(rtl, routed)


def test_a_lost_port_fails():
    routed = flow.ports((CASES / "routed.v").read_text())
    with pytest.raises(FlowError, match="READY"):
        flow.same_ports(routed + [("input", "READY", None)], routed)


def test_several_names_in_one_declaration():
    text = "module zcs_search (a, b, q); input wire a, b; output reg [1:0] q; endmodule"
    assert flow.ports(text) == [("input", "a", None), ("input", "b", None), ("output", "q", [0, 1])]


def test_parameter_range_fails():
    with pytest.raises(FlowError, match="not two numbers"):
        flow.ports("module zcs_search (output logic [WIDTH-1:0] q); endmodule")


# netlist to SPICE
def subcircuit(text=None):
    verilog = text or (CASES / "routed.v").read_text()
    return gates.subcircuit(verilog, (CASES / "cells.spice").read_text(), "zcs_search")


def test_subcircuit_ports_and_supplies():
    text = subcircuit()
    assert ".subckt zcs_search VDD VSS EARLY PHASE RST_N CODE_0 CODE_1 CODE_2 CODE_3" in text
    assert "XCODE_0___DFFE_PN0P_ clknet_0_PHASE net1 RST_N VSS VSS VDD VDD CODE_0 zcs_search__dfrtp_1" in text


def test_unconnected_pin_gets_its_own_node():
    assert "Xspare net1 VSS VSS VDD VDD open_1 zcs_search__inv_1" in subcircuit()


def test_junction_areas_follow_width():
    text = subcircuit()
    assert "w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in text
    assert "w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in text
    assert "XR0 CLK Q sky130_fd_pr__res_generic_po w=480000u l=45000u\n" in text


def test_copies_keep_no_kit_name():
    assert ".subckt sky130_fd_sc_hd__" not in subcircuit()


def test_unknown_cell_fails():
    text = (CASES / "routed.v").read_text().replace("sky130_fd_sc_hd__inv_1 _24_", "sky130_fd_sc_hd__buf_1 _24_")
    with pytest.raises(FlowError, match="buf_1"):
        subcircuit(text)


def test_assign_fails():
    text = (CASES / "routed.v").read_text().replace("endmodule", "assign CODE[1] = CODE[0];\nendmodule")
    with pytest.raises(FlowError, match="assign"):
        subcircuit(text)


# the bench's command
def fake_flow(tmp_path, recipe):
    """A FLOW_HOME whose make finish runs recipe in the run folder."""
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t" + recipe + "\n")
    return home


def run_bench(tmp_path, home):
    environment = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_bench_without_reports_prints_no_figure(tmp_path):
    done = run_bench(tmp_path, fake_flow(tmp_path, "true"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "6_final.v is missing" in done.stderr


def test_bench_whose_make_fails_prints_no_figure(tmp_path):
    done = run_bench(tmp_path, fake_flow(tmp_path, "false"))
    assert done.returncode != 0
    assert done.stdout == ""


def test_bench_prints_the_three_figures(tmp_path):
    declared = flow.ports((ROOT / "rtl" / "zcs_search.sv").read_text())
    lines = [f"{direction} {f'[{bits[-1]}:0] ' if bits else ''}{name};" for direction, name, bits in declared]
    netlist = tmp_path / "routed.v"
    netlist.write_text("module zcs_search (" + ", ".join(name for _, name, _ in declared) + ");\n"
                       + "\n".join(lines) + "\nendmodule\n")
    cases = tmp_path / "cases"
    finished_run(cases)
    results = flow.folders(cases)["results"]
    shutil.copy(netlist, results / "6_final.v")
    done = run_bench(tmp_path, fake_flow(tmp_path, f"cp -r {cases}/. ."))
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n") == ["route_violations = 2", "setup_slack_ns = 4987.030", "hold_slack_ns = 0.261", ""]
