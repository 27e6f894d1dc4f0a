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


def warm_up(codes):
    """Codes run ahead of a run that starts past code 0 and then dropped.

    The DAC's gate is still settling from start-up at the first pulses after READY, so a run
    that starts at a later code gets the two codes before it first, as the run of all 16 codes
    has them.
    """
    return list(range(max(codes[0] - 2, 0), codes[0]))


def main():
    solver, codes = sys.argv[1], [int(code) for code in sys.argv[2].split(",")]
    ahead = warm_up(codes)
    name = f"{solver}_{codes[0]:02d}_{codes[-1]:02d}"
    widths = pulse_run.widths_ns(os.environ["SIGNOFF_DIR"], ahead + codes, TRIM, os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], ROOT, name=name, solver=solver)
    for code, width in zip(codes, widths[len(ahead):]):
        print(f"width_ns_{code:02d} = {width:.3f}")


if __name__ == "__main__":
    try:
        main()
    except waves.MeasureError as error:
        sys.exit(f"pulse_widths: {error}")
