#!/usr/bin/env python3
"""Production trim at 27 C and 0.9 V, then widths at CODE 0 to 15 at the corner and their DNL."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import dnl, pulse_run, waves  # noqa: E402


# TRIM that the tester picks for the nominal die at each corner. The mismatch samples run at
# it and skip the tester step, since steps_positive reads only their steps. The nominal run
# checks its own pick against this table and each sample checks its widths against its TRIM,
# so a table that no longer fits the design fails the bench.
SAMPLE_TRIM = {"tt": 7, "slow": 2, "fast": 13}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]

    sample = pulse_run.mismatch_on(header)
    if sample:
        if corner not in SAMPLE_TRIM:
            raise waves.MeasureError(f"no sample TRIM for corner {corner}: add the nominal die's pick to SAMPLE_TRIM")
        picked = SAMPLE_TRIM[corner]
    else:
        picked, _, _ = pulse_run.tester_trim(folder, header, netlist, ROOT)
        if corner in SAMPLE_TRIM and picked != SAMPLE_TRIM[corner]:
            raise waves.MeasureError(f"the tester picks TRIM {picked} at {corner}, where SAMPLE_TRIM "
                                     f"holds {SAMPLE_TRIM[corner]}: update it")
    print(f"trim_code = {picked}")

    widths = pulse_run.widths_ns(folder, list(range(dnl.CODES)), picked, header, netlist, ROOT, name="corner")
    if sample:
        wanted = pulse_run.check_fit(widths[0], widths[-1], picked)
        print(f"corner_trim_code = {wanted}")
    for name, value in dnl.figures([width * 1e-9 for width in widths]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except waves.MeasureError as error:
        sys.exit(f"dnl: {error}")
    finally:
        waves.write_cpu()
