#!/usr/bin/env python3
"""Production trim at 27 C and 0.9 V, then widths at codes 0 and 15 at the corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import pulse_run, trim, waves  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    picked, tester, predicted = pulse_run.tester_trim(folder, header, netlist, ROOT)
    print(f"tester_code0_ns = {tester[0]:.2f}")
    print(f"tester_code15_ns = {tester[1]:.2f}")
    print(f"trim_code = {picked}")
    print(f"predicted_code15_ns = {predicted[15]:.2f}")

    # trimmed die at the corner
    widths = pulse_run.widths_ns(folder, [0, 15], picked, header, netlist, ROOT, name="corner")
    found = trim.errors({0: widths[0], 15: widths[1]})
    print(f"code0_ns = {widths[0]:.2f}")
    print(f"code15_ns = {widths[1]:.2f}")
    print(f"code0_error_pct = {abs(found[0]) * 100:.3f}")
    print(f"code15_error_pct = {abs(found[15]) * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        waves.write_cpu()
