#!/usr/bin/env python3
"""Mismatch at the slow and fast corners: block shares, then trimmed widths over 30 samples each."""

import csv
import math
import statistics
import subprocess
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402

ROOT = simulate.ROOT
OUT = ROOT / "build/verify/mismatch"
RECORD = ROOT / "doc/mismatch.md"
SAMPLES = int(sys.argv[1]) if len(sys.argv) > 1 else 30
CORNERS = ["slow", "fast"]
STEP_NS = 2000 / 15

# the aim for trimmed dies: 30% of margin on each limit
AIM_PCT = {0: 7.0, 15: 4.2}

BLOCK_FIGURES = ["ix_na", "ih_na", "ib_na", "ratio_x_h", "n0_units", "vth0_mv", "vth15_mv", "dac_gain_kohm", "ramp_gain"]
TRIM_FIGURES = ["trim_code", "tester_code0_ns", "tester_code15_ns", "code0_ns", "code15_ns",
                "code0_error_pct", "code15_error_pct"]


def config():
    rows = [("scale_blocks", name) for name in BLOCK_FIGURES] + [("trim", name) for name in TRIM_FIGURES]
    corners = simulate.locked_corners()
    path = simulate.write_config("mismatch", [corners[name] for name in CORNERS],
                                 [{"name": "scale_blocks", "deck": "benches/scale_blocks.sp"},
                                  simulate.project_benches()["trim"]])
    text = path.read_text()
    for bench, name in rows:
        # recorded, not judged: the bound cannot bind
        text += f'\n[[spec]]\nname = "{bench}_{name}"\nfigure = "{bench}.{name}"\nmin = -1e30\nsamples = 30\n'
    path.write_text(text)
    return path


def corner_section(corner, values):
    """The record's lines for one corner, and a one-line summary."""
    def spread(bench, name):
        found = values[f"{bench}_{name}"]
        return statistics.mean(found), statistics.stdev(found), min(found), max(found)

    lines = [f"## {corner}", "", "### Blocks", "",
             "| Figure | Mean | Sigma | Sigma (%) | Least | Greatest |", "|---|---|---|---|---|---|"]
    for name in BLOCK_FIGURES:
        mean, sigma, low, high = spread("scale_blocks", name)
        lines.append(f"| {name} | {mean:.4g} | {sigma:.3g} | {100 * sigma / abs(mean):.2f} | {low:.4g} | {high:.4g} |")
    ratio, dac, ramp = (spread("scale_blocks", name) for name in ("ratio_x_h", "dac_gain_kohm", "ramp_gain"))
    shares = {"I_X/I_H": ratio[1] / ratio[0], "DAC gain (VTH at code 15 over its bias)": dac[1] / dac[0],
              "ramp mirror gain": ramp[1] / ramp[0]}
    scale = math.sqrt(sum(share ** 2 for share in shares.values()))
    n0 = spread("scale_blocks", "n0_units")
    lines += ["", "| Share of the width's scale | Sigma (%) |", "|---|---|"]
    lines += [f"| {name} | {100 * share:.2f} |" for name, share in shares.items()]
    lines += [f"| sum | {100 * scale:.2f} |", "",
              f"The N0 cell gives an offset common to every code of {n0[1]:.3f} units sigma, or"
              f" {n0[1] * STEP_NS:.1f} ns at code 0.", ""]

    trims = [int(round(value)) for value in values["trim_trim_code"]]
    histogram = Counter(trims)
    lines += ["### Trimmed widths", "", "| Figure | Mean | Sigma | Least | Greatest |", "|---|---|---|---|---|"]
    for name in TRIM_FIGURES[1:]:
        mean, sigma, low, high = spread("trim", name)
        lines.append(f"| {name} | {mean:.4g} | {sigma:.3g} | {low:.4g} | {high:.4g} |")
    ends = histogram[0] + histogram[15]
    misses = {code: sum(value > limit for value in values[f"trim_code{code}_error_pct"])
              for code, limit in ((0, 10), (15, 6))}
    aims = {code: sum(value > AIM_PCT[code] for value in values[f"trim_code{code}_error_pct"]) for code in AIM_PCT}
    lines += ["", "| TRIM | " + " | ".join(str(code) for code in sorted(histogram)) + " |",
              "|---|" + "---|" * len(histogram),
              "| samples | " + " | ".join(str(histogram[code]) for code in sorted(histogram)) + " |", "",
              f"{ends} of {SAMPLES} samples end at TRIM 0 or 15. {misses[0]} miss 10% at code 0 and"
              f" {misses[15]} miss 6% at code 15. Against the aim of {AIM_PCT[0]:g}% at code 0 and"
              f" {AIM_PCT[15]:g}% at code 15, {aims[0]} and {aims[15]} samples are outside.", ""]
    summary = (f"{corner}: scale sigma {100 * scale:.2f}%, N0 {n0[1] * STEP_NS:.1f} ns sigma, TRIM 0 or 15 in"
               f" {ends} of {SAMPLES}, outside the aim {aims[0]} (code 0) and {aims[15]} (code 15)")
    return lines, summary


def main():
    made = simulate.provenance()
    path = config()
    command = ["signoff", "sim", str(path), "scale_blocks", "trim", "--corner", ",".join(CORNERS),
               "--samples", str(SAMPLES), "--out", str(OUT), "-j", "4"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT.parent / "mismatch.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise simulate.RunError(f"{' '.join(command)} exited {done.returncode}, see build/verify/mismatch.log")

    values = {corner: {} for corner in CORNERS}
    with open(OUT / "spec/values.csv") as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split()[0]
            if corner not in values:
                raise simulate.RunError(f"values.csv names a corner {corner!r} that was not run")
            values[corner].setdefault(row["row"], []).append(float(row["value"]))
    for corner, found_values in values.items():
        for name, found in found_values.items():
            if len(found) != SAMPLES:
                raise simulate.RunError(f"{name} at {corner}: {len(found)} samples, expected {SAMPLES}")

    lines = ["# Mismatch at the slow and fast corners", "",
             f"Generated by `verify/mismatch.py` (`make mismatch`) {made}, with the drawn"
             f" DAC extracted and the other blocks on their schematics, with {SAMPLES} fixed-seed samples"
             f" (seeds 1 to {SAMPLES}) at slow (ss, 0.8 V, 0 C, passives high) and fast (ff, 1.0 V, 70 C,"
             " passives low). Do not edit by hand.", "",
             "Each block runs on its own bias in `benches/scale_blocks.sp`: the reference with its outputs held"
             " at a diode level, the DAC from 40 nA, the ramp mirror from 100 nA at TRIM 7. The width scales"
             " with the DAC gain times I_X/I_H over the ramp mirror gain, so those shares add as independent"
             " terms. The trim removes the scale within its range but not the N0 cell's offset. Each sample"
             " is then trimmed by the tester's procedure at 27 C and 0.9 V and run at the corner (`trim`"
             " bench).", ""]
    summaries = []
    for corner in CORNERS:
        section, summary = corner_section(corner, values[corner])
        lines += section
        summaries.append(summary)
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"mismatch: {'; '.join(summaries)}, written to {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except simulate.RunError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
