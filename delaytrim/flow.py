"""Ports of the search logic and the stock flow's figures."""

import json
import math
import re
from pathlib import Path

DESIGN = "zcs_search"
PLATFORM = "sky130hd"
TYPES = {"wire", "logic", "reg", "signed", "unsigned"}


class FlowError(Exception):
    """A report is missing or says something this parser does not read."""


def ports(text, module=DESIGN):
    """[(direction, name, bits)] of a module, in declaration order, from RTL or a flat netlist.

    bits lists the bus indices from 0 up, or is None for a scalar.
    """
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise FlowError(f"no module {module}")
    chunks = re.split(r"\b(input|output|inout)\b", found[1])
    declared = []
    for direction, rest in zip(chunks[1::2], chunks[2::2]):
        declaration = re.split(r"[;)]", rest)[0]
        bus = re.search(r"\[([^\]]*)\]", declaration)
        bits = None
        if bus:
            ends = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", bus[1])
            if not ends:
                raise FlowError(f"bus range [{bus[1]}] is not two numbers")
            low, high = sorted(int(end) for end in ends.groups())
            bits = list(range(low, high + 1))
            declaration = declaration.replace(bus[0], " ")
        names = [word for word in re.findall(r"[A-Za-z_]\w*", declaration) if word not in TYPES]
        if not names:
            raise FlowError(f"an {direction} declaration names no port")
        declared += [(direction, name, bits) for name in names]
    if not declared:
        raise FlowError(f"module {module} declares no ports")
    return declared


def same_ports(rtl, netlist):
    """Raise unless the two port lists agree in names, directions and widths (order aside)."""
    def key(port):
        return port[1], port[0], tuple(port[2] or ())
    missing = sorted(set(map(key, rtl)) ^ set(map(key, netlist)))
    if missing:
        raise FlowError("the routed netlist's ports differ from the RTL's: " + ", ".join(name for name, *_ in missing))


def folders(work):
    """Logs, reports and results of one flow run under its WORK_HOME."""
    part = Path(PLATFORM, DESIGN, "base")
    return {name: Path(work, name, part) for name in ("logs", "reports", "results")}


def metric(path, name):
    """One finite number from a stage's metrics file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not JSON: {error}") from None
    value = found.get(name) if isinstance(found, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path.name} has no number {name} (found {value!r})")
    return float(value)


def drc_count(path):
    """Violations listed in the detailed router's report (an empty file lists none)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    text = path.read_text()
    listed = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and not listed:
        raise FlowError(f"{path.name} is not empty but lists no 'violation type:'")
    return listed


def setup_warnings(path):
    """What check_setup reported at the floorplan: ports without delays, unclocked or unconstrained pins."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    found = re.search(r"check_setup\n-+\n(.*?)^number instances", path.read_text(), re.S | re.M)
    if not found:
        raise FlowError(f"{path.name} holds no check_setup")
    return re.findall(r"(?m)^Warning: There .*$", found[1])


def figures(work, corners=("slow", "fast")):
    """route_violations, setup_slack_ns and hold_slack_ns of a finished run.

    The final report's session holds the slow and fast corners, so its worst
    slacks are the worst of the two.
    """
    place = folders(work)
    missing = set(corners) - set(corners_seen(work))
    if missing:
        raise FlowError("6_finish.rpt has no corner " + ", ".join(sorted(missing)))
    warnings = setup_warnings(place["logs"] / "2_1_floorplan.log")
    if warnings:
        raise FlowError("the constraints leave gaps: " + " ".join(warnings))
    violations = metric(place["logs"] / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = drc_count(place["reports"] / "5_route_drc.rpt")
    if listed != violations:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the route metrics {violations:g}")
    finish = place["logs"] / "6_report.json"
    return {
        "route_violations": int(violations),
        "setup_slack_ns": metric(finish, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(finish, "finish__timing__hold__ws"),
    }


def corners_seen(work):
    """The corners that the final report's worst setup and hold paths came from."""
    path = folders(work)["reports"] / "6_finish.rpt"
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    seen = set(re.findall(r"(?m)^Corner: (\w+)", path.read_text()))
    if not seen:
        raise FlowError(f"{path.name} names no corner")
    return sorted(seen)
