#!/usr/bin/env python3
"""Routed zcs_search as a SPICE subcircuit of the kit's cells: to_spice.py [NETLIST] [OUT]."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import flow, gates  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def main():
    routed = Path(sys.argv[1]) if len(sys.argv) > 1 else flow.folders(ROOT / "build/flow/orfs")["results"] / "6_final.v"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/flow/zcs_search.spice"
    for path in (routed, LIBRARY):
        if not path.is_file():
            sys.exit(f"to_spice: {path} is missing")
    verilog = routed.read_text()
    try:
        declared = flow.ports((ROOT / "rtl/zcs_search.sv").read_text())
        flow.same_ports(declared, flow.ports(verilog))
        text = gates.subcircuit(verilog, LIBRARY.read_text(), flow.DESIGN, declared)
    except flow.FlowError as error:
        sys.exit(f"to_spice: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"to_spice: {out}")


if __name__ == "__main__":
    main()
