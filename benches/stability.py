#!/usr/bin/env python3
"""Loop gain of both reference cores, opened at a PMOS gate with the start-up held off."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import stability, waves  # noqa: E402

SETTLED_US = 120
FINAL_US = 5

# the startup bench's loads, idle between pulses: CODE 8, TRIM 7, RUN low, offset storage on
LOADS = """
xdac vdd 0 ix code0 code1 code2 code3 vth dac
xramp vdd 0 ih trim0 trim1 trim2 trim3 run ramp ceil ic itimer ramp
xcmp vdd 0 ib ramp vth run az stop itimer comparator
Cstop stop 0 5f
Cceil ceil 0 5f
Cready ready 0 5f
rcode0 code0 0 10k
rcode1 code1 0 10k
rcode2 code2 0 10k
rcode3 code3 vdd 10k
rtrim0 trim0 vdd 10k
rtrim1 trim1 vdd 10k
rtrim2 trim2 vdd 10k
rtrim3 trim3 0 10k
rrun run 0 10k
raz az vdd 10k
"""


def run(folder, text, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise waves.MeasureError(f"ngspice failed in {folder}, see {name}.log")


def running_levels(folder, header, netlist, nodes):
    """Final levels of nodes of the closed reference, started from a supply ramp."""
    saved = " ".join(f"v(xref.{node})" for node in nodes)
    deck = "\n".join([
        "stability: closed reference from a supply ramp, for the operating point",
        f".include {header}", f".include {netlist}",
        "vsupply supply 0 pwl(0 0 10u {vdd})",
        "rsupply supply vdd 10",
        "xref vdd 0 ix ih ib ic ready iref",
        LOADS,
        ".option method=gear",
        f".save {saved}",
        ".control",
        "set num_threads=1",
        f"tran 50n {SETTLED_US}u uic",
        f"wrdata levels.dat {saved}",
        ".endc",
        ".end",
    ])
    run(folder, deck + "\n", "levels")
    table = waves.read_table(folder / "levels.dat", nodes)
    final = table["time"] >= table["time"][-1] - FINAL_US * 1e-6
    return {node: float(np.mean(table[node][final])) for node in nodes}


def open_deck(header, netlist, subcircuit, levels, drains):
    """The opened reference at its running levels, with one .ac sweep for each core."""
    lines = [
        "stability: reference with both loops opened, start-up held off",
        f".include {header}", f".include {netlist}", subcircuit,
        "vsupply vdd 0 {vdd}",
        "Vstart start_off 0 0",
    ]
    ports = []
    for core, diode in stability.CORES.items():
        lines += [f"Vloop_{core} loop_{core} 0 dc {levels[diode]:.9g} ac 0",
                  f"Vreplica_{core} replica_{core} 0 {levels[drains[core].lower()]:.9g}"]
        ports += [f"loop_{core}", f"replica_{core}"]
    lines += [f"xref vdd 0 ix ih ib ic ready {' '.join(ports)} start_off iref_open", LOADS]
    # The kit's res_xhigh_po can settle an operating point at hundreds of volts, so the
    # solver starts from the running levels, and the diodes' returned levels are checked.
    lines += [".nodeset " + " ".join(f"v(xref.{node})={value:.9g}" for node, value in levels.items())]
    lines += [".control", "set num_threads=1", "op",
              "wrdata op.dat " + " ".join(f"v(xref.{diode})" for diode in stability.CORES.values())]
    for core, diode in stability.CORES.items():
        lines += [f"alter @vloop_{core}[acmag] = 1", "ac dec 20 0.1 1g",
                  f"wrdata gain_{core}.dat mag(v(xref.{diode})) ph(v(xref.{diode}))", f"alter @vloop_{core}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        subcircuit, drains = stability.open_loops(Path(netlist).read_text())
        nodes = sorted(set(stability.CORES.values()) | {drain.lower() for drain in drains.values()}
                       | {"tail_x", "tail_h"})
        levels = running_levels(folder, header, netlist, nodes)
        run(folder, open_deck(header, netlist, subcircuit, levels, drains), "open")
        returned = stability.read_levels(folder / "op.dat", list(stability.CORES))
        figures, failures = stability.evaluate(
            {core: (levels[diode], returned[core]) for core, diode in stability.CORES.items()},
            {core: stability.read_gain(folder / f"gain_{core}.dat") for core in stability.CORES})
    except waves.MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    return waves.report("stability", figures, failures)


if __name__ == "__main__":
    sys.exit(main())
