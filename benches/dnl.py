#!/usr/bin/env python3
"""Production trim at 27 C and 0.9 V, then widths at CODE 0 to 15 at the corner and their DNL."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import dnl, pulse_run, waves  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    picked, _, _ = pulse_run.tester_trim(folder, header, netlist, ROOT)
    print(f"trim_code = {picked}")

    widths = pulse_run.widths_ns(folder, list(range(dnl.CODES)), picked, header, netlist, ROOT, name="corner")
    for name, value in dnl.figures([width * 1e-9 for width in widths]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except waves.MeasureError as error:
        sys.exit(f"dnl: {error}")
