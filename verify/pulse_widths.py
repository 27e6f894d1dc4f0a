#!/usr/bin/env python3
"""Pulse widths of the whole timer at TRIM 7, with the width benches' solver or the fine reference.

Usage: pulse_widths.py bench|reference CODE[,CODE...]
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import pulse_run, waves  # noqa: E402

TRIM = 7


def main():
    solver, codes = sys.argv[1], [int(code) for code in sys.argv[2].split(",")]
    name = f"{solver}_{codes[0]:02d}_{codes[-1]:02d}"
    widths = pulse_run.widths_ns(os.environ["SIGNOFF_DIR"], codes, TRIM, os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], ROOT, name=name, solver=solver)
    for code, width in zip(codes, widths):
        print(f"width_ns_{code:02d} = {width:.3f}")


if __name__ == "__main__":
    try:
        main()
    except waves.MeasureError as error:
        sys.exit(f"pulse_widths: {error}")
