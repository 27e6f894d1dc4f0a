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


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    """A time such as 95u or 9.5e-05, in s."""
    found = re.fullmatch(r"\s*([-+0-9.eE]+?)([fpnum]?)s?\s*", str(text))
    try:
        return float(found.group(1)) * SCALES[found.group(2)]
    except (AttributeError, ValueError):
        raise waves.MeasureError(f"{text!r} is not a time") from None


def loop_deck(trim_code, vteg, header, netlist, inductor=None, first_fall=None):
    """benches/loop.sp with the corner's models and cells, this die's TRIM, the row's V_TEG
    and, when given, another inductor or first PHASE fall."""
    text = re.sub(r"\$ROOT\b", str(ROOT), DECK.read_text())
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.param vteg=.*$", f".param vteg={vteg}", body)
    body = re.sub(r"(?m)^\.param trim_code=.*$", f".param trim_code={trim_code}", body)
    if inductor is not None:
        body = re.sub(r"(?m)^\.param inductor=.*$", f".param inductor={inductor}", body)
    if first_fall is not None:
        # the PHASE source and the control script's cycle times both follow it
        value = f"{seconds(first_fall) * 1e6:.6g}u"
        body, count = re.subn(r"(?m)^(\.param first_fall=|let first_fall = ).*$",
                              lambda match: f"{match.group(1)}{value}", body)
        if count != 2:
            raise waves.MeasureError(f"{DECK} sets first_fall {count} times, expected 2")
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
    deck = loop_deck(picked, os.environ["SIGNOFF_VTEG"], header, netlist,
                     os.environ.get("SIGNOFF_INDUCTOR"), os.environ.get("SIGNOFF_FIRST_FALL"))
    (run / "run.sp").write_text(deck)
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        rail = waves.rail_message(run / "run.log")
        if rail:
            raise waves.MeasureError(f"{rail} in {run}")
        raise waves.MeasureError(f"ngspice failed in {run}, see run.log")
    ready = loop.ready_rise(run / "run.log")
    print(f"ready_us = {ready * 1e6:.2f}")
    first_fall = seconds(re.search(r"(?m)^let first_fall = (\S+)$", deck).group(1))
    if ready > first_fall:
        raise waves.MeasureError(f"READY rises at {ready * 1e6:.2f} us, after the first PHASE fall at "
                                 f"{first_fall * 1e6:.2f} us: set a later first_fall")
    table = waves.read_table(run / "loop.txt", loop.NAMES)
    result = loop.analyse(loop.cut(table, loop.run_end(run / "run.log")))
    for index, code in enumerate(result["codes"], 1):
        print(f"code_cycle_{index:02d} = {code}")
    print(f"settle_cycles = {result['settle_cycles']}")
    print(f"iturnoff_ma = {result['iturnoff_ma']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except waves.MeasureError as error:
        sys.exit(f"loop: {error}")
    finally:
        waves.write_cpu()
