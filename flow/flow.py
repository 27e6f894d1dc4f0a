#!/usr/bin/env python3
"""zcs_search through the stock OpenROAD flow on sky130hd, at the slow and fast Liberty corners."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import flow  # noqa: E402


def work_home():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"], "orfs")
    return ROOT / "build" / "flow" / "orfs"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not hold the flow's Makefile")
    rtl = ROOT / "rtl" / f"{flow.DESIGN}.sv"
    declared = flow.ports(rtl.read_text())

    # fresh run folder
    # The flow's make rebuilds only what is older than its sources, and our
    # config and constraints are not among them, so every run starts empty.
    work = work_home()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # one core, since sign-off runs benches side by side
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    log = work / "make.log"
    start = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        sys.exit(f"flow: make finish exited with {done.returncode}; see {log}")
    print(f"flow: finished in {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)

    try:
        routed = flow.folders(work)["results"] / "6_final.v"
        if not routed.is_file():
            raise flow.FlowError("6_final.v is missing")
        flow.same_ports(declared, flow.ports(routed.read_text()))
        found = flow.figures(work)
    except flow.FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")


if __name__ == "__main__":
    main()
