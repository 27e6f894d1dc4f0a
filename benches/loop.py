#!/usr/bin/env python3
"""The closed loop on a trimmed die: the tester's trim at 27 C and 0.9 V, then 20 cycles at the corner."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import loop, pulse_run, waves  # noqa: E402

DECK = ROOT / "benches/loop.sp"
SEARCH = ROOT / "build/rtl/zcs_search.vvp"


def loop_deck(trim_code, vteg, header, netlist):
    """benches/loop.sp with the corner's models and cells, this die's TRIM and the row's V_TEG."""
    text = re.sub(r"\$ROOT\b", str(ROOT), DECK.read_text())
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.param vteg=.*$", f".param vteg={vteg}", body)
    body = re.sub(r"(?m)^\.param trim_code=.*$", f".param trim_code={trim_code}", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    picked, _, _ = pulse_run.tester_trim(folder, header, netlist, ROOT)
    print(f"trim_code = {picked}")

    # closed loop at the corner
    run = folder / "loop"
    run.mkdir(exist_ok=True)
    if not SEARCH.is_file():
        raise waves.MeasureError(f"{SEARCH} is missing: run make rtl")
    shutil.copy(SEARCH, run / SEARCH.name)
    (run / "run.sp").write_text(loop_deck(picked, os.environ["SIGNOFF_VTEG"], header, netlist))
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise waves.MeasureError(f"ngspice failed in {run}, see run.log")
    result = loop.analyse(waves.read_table(run / "loop.txt", loop.NAMES))
    for index, code in enumerate(result["codes"], 1):
        print(f"code_cycle_{index:02d} = {code}")
    print(f"settle_cycles = {result['settle_cycles']}")
    print(f"iturnoff_ma = {result['iturnoff_ma']:.4f}")


if __name__ == "__main__":
    main()
