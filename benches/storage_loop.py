#!/usr/bin/env python3
"""Phase margin of the comparator's two storage loops, each broken at its amplifier's gate."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# device whose gate closes each loop, and the store node that drives it
LOOPS = {"first": ("XM8", "vs"), "second": ("XMO", "g2")}

# The storage timer runs from a PMOS copy as the ramp's XMTM is. An ideal source has no
# compliance and left ITIMER far above VDD in the operating point.
TIMER_COPY = "sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4"


def comparator_text(netlist):
    found = re.search(r"^\.subckt comparator .*?^\.ends comparator\s*$", netlist, re.M | re.S | re.I)
    if not found:
        raise SystemExit("no comparator subcircuit in the netlist")
    return found.group(0)


def broken(subckt, name, device, store):
    """A copy of the comparator with one device's gate moved to a port of its own. A huge
    inductor joins it back to the store for the operating point, and the test source comes
    in through a huge capacitor, so the loop is open for .ac alone."""
    lines = subckt.splitlines()
    header = lines[0].split()
    header[1] = f"comparator_{name}"
    lines[0] = " ".join(header + ["INJECT"])
    moved = False
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == device.lower():
            fields[2] = "loop_in"
            lines[index] = " ".join(fields)
            moved = True
    if not moved:
        raise SystemExit(f"no {device} in the comparator")
    lines.insert(-1, f"Lbreak {store} loop_in 1e12")
    lines.insert(-1, "Cbreak loop_in INJECT 1e3")
    return "\n".join(lines)


def deck(header, netlist):
    subckt = comparator_text(Path(netlist).read_text())
    parts = [f"storage loops of the comparator, opened for .ac", f".include {header}", f".include {netlist}"]
    for name, (device, store) in LOOPS.items():
        parts.append(broken(subckt, name, device, store))
    parts += [
        "",
        "* held in storage: AZ high long since, BURST low, ramp at 0, threshold at 0.1 V",
        "Vdd vdd 0 {vdd}",
        "Vaz az 0 {vdd}",
        "Vburst burst 0 0",
        "Vramp inp 0 0",
        "Vth inn 0 0.1",
    ]
    for name in LOOPS:
        parts += [
            f"Ibias_{name} ibias_{name} 0 100n",
            f"Vinject_{name} inject_{name} 0 dc 0 ac 1",
            f"Itimer_ref_{name} timer_ref_{name} 0 9.6n",
            f"XMtimer_ref_{name} timer_ref_{name} timer_ref_{name} vdd vdd {TIMER_COPY}",
            f"XMtimer_{name} itimer_{name} timer_ref_{name} vdd vdd {TIMER_COPY}",
            f"X{name} vdd 0 ibias_{name} inp inn burst az out_{name} itimer_{name} inject_{name} comparator_{name}",
            f"Cload_{name} out_{name} 0 5f",
        ]
    saves = " ".join(f"v(x{name}.{store}) v(x{name}.loop_in)" for name, (_, store) in LOOPS.items())
    parts += [
        "",
        f".save {saves}",
        ".control",
        "set num_threads=1",
        "ac dec 40 10 10g",
        f"wrdata loops.dat {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def margin(frequency, gain):
    """Phase margin in degrees at the first fall of |gain| through 1, and that frequency."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise SystemExit("the loop gain never crosses 1 in the sweep")
    index = below[0]
    phase = np.unwrap(np.angle(gain[: index + 1]))
    # interpolate on log |gain|
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = low / (low - high)
    at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    crossing = np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    return 180 + np.degrees(at), crossing


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "loops.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    with open(folder / "loops.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / "loops.dat").exists():
        sys.exit("ngspice failed, see loops.log")

    # wrdata gives frequency, real and imaginary part for each vector in turn
    table = np.loadtxt(folder / "loops.dat")
    frequency = table[:, 0]
    margins = []
    for index, name in enumerate(LOOPS):
        store = table[:, 6 * index + 1] + 1j * table[:, 6 * index + 2]
        gate = table[:, 6 * index + 4] + 1j * table[:, 6 * index + 5]
        found, crossing = margin(frequency, -store / gate)
        dc_gain = 20 * np.log10(np.abs(store[0] / gate[0]))
        print(f"{name}_dc_gain_db = {dc_gain:.2f}")
        print(f"{name}_crossing_mhz = {crossing / 1e6:.4g}")
        print(f"{name}_margin_deg = {found:.2f}")
        margins.append(found)
    print(f"phase_margin_deg = {min(margins):.2f}")


if __name__ == "__main__":
    main()
