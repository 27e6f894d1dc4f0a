#!/usr/bin/env python3
"""Trimmed widths of the nominal die against temperature and supply, at the corner's process."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import blocks, drift, pulse_run, resistors, waves  # noqa: E402

CODES = [0, 15]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cells = Path(netlist).read_text()

    # The card runs give R_H's res_xhigh_po share the resistance that the model card puts
    # on it at that temperature, which ngspice leaves at its 27 C value.
    netlists = {"plain": netlist}
    for temp in drift.TEMPS:
        path = folder / f"cells_card_{temp}c.spice"
        path.write_text(resistors.scale_share(cells, resistors.factor("res_xhigh_po", temp)))
        netlists[temp] = str(path)

    picked, _, _ = pulse_run.tester_trim(folder, header, netlist, ROOT)
    print(f"trim_code = {picked}")

    runs = {"reference": (blocks.TESTER_TEMP, blocks.TESTER_VDD, "plain")}
    for temp in drift.TEMPS:
        runs[f"card_{temp}c"] = (temp, blocks.TESTER_VDD, temp)
        runs[f"plain_{temp}c"] = (temp, blocks.TESTER_VDD, "plain")
    for supply in drift.SUPPLIES:
        runs[f"supply_{supply:.1f}v"] = (blocks.TESTER_TEMP, supply, "plain")

    def measure(name):
        temp, supply, cells_name = runs[name]
        return name, pulse_run.widths_ns(folder, CODES, picked, header, netlists[cells_name], ROOT,
                                         temp=temp, vdd=supply, name=name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        widths = dict(pool.map(measure, runs))

    for name, value in drift.figures(widths).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except waves.MeasureError as error:
        sys.exit(f"drift: {error}")
