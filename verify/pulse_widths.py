#!/usr/bin/env python3
"""The trim bench's pulse run at codes 0 and 15, TRIM 7, with the bench's solver or the fine reference."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import pulse_run  # noqa: E402


def main():
    solver = sys.argv[1]
    widths = pulse_run.widths_ns(os.environ["SIGNOFF_DIR"], [0, 15], 7, os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], ROOT, name=solver, solver=solver)
    print(f"width_ns_00 = {widths[0]:.3f}")
    print(f"width_ns_15 = {widths[1]:.3f}")


if __name__ == "__main__":
    main()
