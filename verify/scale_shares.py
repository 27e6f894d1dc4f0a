#!/usr/bin/env python3
"""Each device group's share of the reference's I_X/I_H mismatch at the slow corner, from scale_blocks.

Every variant runs the same 30 fixed-seed samples with one group's mismatch cut by four (mult = 16
on its kit devices, which the kit reads as 16 times the area for matching only and leaves the
operating point alone), so the drop in variance names that group's share.
"""

import csv
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402

ROOT = simulate.ROOT
OUT = ROOT / "build/verify/scale_shares"
SAMPLES = 30
FIGURES = ["ix_na", "ih_na", "ratio_x_h"]
SCALE = 16

# instance names of each group in cells/iref.spice
GROUPS = {
    "xhp NMOS pair": r"XMnx[12]",
    "xhp PMOS mirror": r"XMpx[12]",
    "R_X": r"XRx\d+",
    "xhp output copy": r"XMox[a-h]?|XRox\d+",
    "hp NMOS pair": r"XMnh[12]",
    "hp PMOS mirror": r"XMph[12]",
    "R_H": r"XRh\d+",
    "hp output copy": r"XMoh[a-h]?|XRoh\d+",
}


def scaled(line):
    """The instance with SCALE times its matching area, on top of any mult it has."""
    found = re.search(r" mult=(\d+)", line)
    if found:
        return line.replace(found[0], f" mult={int(found[1]) * SCALE}")
    return f"{line} mult={SCALE}"


def variant_cells(folder, pattern):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in simulate.tomllib.loads(simulate.PROJECT_CONFIG.read_text())["library"]["cells"]:
        shutil.copy(ROOT / f"cells/{cell}.spice", folder / f"{cell}.spice")
    if pattern is None:
        return
    text = (ROOT / "cells/iref.spice").read_text()
    instance = re.compile(rf"^(?:{pattern})\w* ")
    lines = [scaled(line) if instance.match(line) else line for line in text.splitlines()]
    (folder / "iref.spice").write_text("\n".join(lines) + "\n")


def config(name, folder):
    path = simulate.write_config(f"scale_shares_{name}", [simulate.locked_corners()["slow"]],
                                 [{"name": "scale_blocks", "deck": "benches/scale_blocks.sp"}])
    text = path.read_text().replace('schematic = "cells/{cell}.spice"',
                                    f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"')
    for figure in FIGURES:
        # recorded, not judged: the bound cannot bind
        text += f'\n[[spec]]\nname = "{figure}"\nfigure = "scale_blocks.{figure}"\nmin = -1e30\nsamples = {SAMPLES}\n'
    path.write_text(text)
    return path


def run(name, pattern):
    folder = OUT / "cells" / name
    variant_cells(folder, pattern)
    path = config(name, folder)
    out = OUT / name
    command = ["signoff", "sim", str(path), "scale_blocks", "--corner", "slow", "--samples", str(SAMPLES),
               "--out", str(out), "-j", "2"]
    start = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise simulate.RunError(f"{name}: {' '.join(command)} exited {done.returncode}")
    values = {}
    with open(out / "spec/values.csv") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(float(row["value"]))
    for figure in FIGURES:
        if len(values.get(figure, [])) != SAMPLES:
            raise simulate.RunError(f"{name}: {figure} has {len(values.get(figure, []))} samples")
    return values, time.time() - start


def relative_sigma(found):
    return statistics.stdev(found) / statistics.mean(found)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    variants = {"base": None, **{name: pattern for name, pattern in GROUPS.items()},
                "every group": "|".join(GROUPS.values())}
    results = {}
    for name, pattern in variants.items():
        key = re.sub(r"\W+", "_", name)
        results[name], seconds = run(key, pattern)
        sigmas = ", ".join(f"{figure} {100 * relative_sigma(results[name][figure]):.2f}%" for figure in FIGURES)
        print(f"{name}: {sigmas} ({seconds:.0f} s wall)", flush=True)

    base = {figure: relative_sigma(results["base"][figure]) ** 2 for figure in FIGURES}
    print("\n| Group | " + " | ".join(f"{figure} share (%)" for figure in FIGURES) + " |")
    print("|---|" + "---|" * len(FIGURES))
    for name in list(GROUPS) + ["every group"]:
        shares = []
        for figure in FIGURES:
            drop = (base[figure] - relative_sigma(results[name][figure]) ** 2) * SCALE / (SCALE - 1)
            shares.append(f"{100 * math.copysign(math.sqrt(abs(drop)), drop):.2f}")
        print(f"| {name} | " + " | ".join(shares) + " |")
    print("| all of base | " + " | ".join(f"{100 * math.sqrt(base[figure]):.2f}" for figure in FIGURES) + " |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except simulate.RunError as error:
        print(f"scale_shares: {error}", file=sys.stderr)
        sys.exit(1)
