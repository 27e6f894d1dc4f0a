"""Model dies of the yield bench: the production trim of each, and the judgement at the corner."""

import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from delaytrim import model_fit, trim, waves

CODES = range(16)
SOURCES = ["model/tb/yield_dies.sv", "model/zcs_timer_model.sv"]
# the locked rows that a trimmed die must meet, by code
RANGE_ROWS = {0: "code0_after_trim", 15: "code15_after_trim"}


def range_limits(limits_file):
    """Largest error of codes 0 and 15 after trim, as fractions, from the locked rows."""
    rows = {row["name"]: row for row in tomllib.loads(Path(limits_file).read_text()).get("spec", [])}
    limits = {}
    for code, name in RANGE_ROWS.items():
        if name not in rows or "max" not in rows[name]:
            raise waves.MeasureError(f"{limits_file} has no max for row {name}")
        limits[code] = rows[name]["max"] / 100
    return limits


def _widths(words, count, where):
    if len(words) != count:
        raise waves.MeasureError(f"{where}: {len(words)} widths, expected {count}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise waves.MeasureError(f"{where}: a width is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise waves.MeasureError(f"{where}: a width is not a positive number")
    return values


def read(text, kind, expected, count):
    """Widths printed by the dies' testbench as 'KIND DIE WIDTH...' lines, as {die: [ns]}.
    Every die in expected must appear once, and no other."""
    expected = set(expected)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) < 2 or not re.fullmatch(r"\d+", words[1]):
            raise waves.MeasureError(f"unreadable {kind} line: {line[:80]}")
        die = int(words[1])
        if die in found or die not in expected:
            raise waves.MeasureError(f"{kind} die {die} is repeated or not expected")
        found[die] = _widths(words[2:], count, f"{kind} die {die}")
    if len(found) != len(expected):
        raise waves.MeasureError(f"{len(found)} {kind} dies printed for {len(expected)}")
    return found


def pick(tester, measured_trim, n0=trim.N0):
    """TRIM of each die from its tester widths at codes 0 and 15, or None where the production
    procedure rejects it."""
    picked = {}
    for die, (width0, width15) in tester.items():
        try:
            picked[die], _ = trim.pick(width0, width15, measured_trim, n0)
        except trim.Rejected:
            picked[die] = None
    return picked


@dataclass
class Tally:
    dies: int = 0
    rejected: int = 0
    range_misses: int = 0
    step_misses: int = 0
    worst_error: dict = field(default_factory=lambda: {0: 0.0, 15: 0.0})
    least_step_ns: float = math.inf

    @property
    def good(self):
        return self.dies - self.rejected - self.range_misses - self.step_misses

    @property
    def yield_pct(self):
        return 100.0 * self.good / self.dies


def judge(picked, corner, limits):
    """Tally of the dies: a rejected die is lost, and a trimmed one is good when codes 0 and 15
    are within their limits at the corner and every step is positive. A die that misses both
    counts once, as a range miss."""
    tally = Tally(dies=len(picked))
    for die, code in picked.items():
        if code is None:
            tally.rejected += 1
            continue
        if die not in corner:
            raise waves.MeasureError(f"trimmed die {die} has no corner widths")
        widths = corner[die]
        errors = trim.errors({0: widths[0], 15: widths[15]})
        for key, error in errors.items():
            tally.worst_error[key] = max(tally.worst_error[key], abs(error))
        steps = [later - earlier for earlier, later in zip(widths, widths[1:])]
        tally.least_step_ns = min(tally.least_step_ns, min(steps))
        if any(abs(error) > limits[key] for key, error in errors.items()):
            tally.range_misses += 1
        elif min(steps) <= 0:
            tally.step_misses += 1
    return tally


def trims_text(picked):
    """One line a die in order, its TRIM or -1 where it was rejected."""
    return "".join(f"{-1 if picked[die] is None else picked[die]}\n" for die in sorted(picked))


def build(folder, root, sigmas, tester_values, corner_values, count, seed, tester_trim):
    """Compiles the dies' testbench in folder with the two fits and the sigmas {SIGMA_...: value}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tester_fit.svh").write_text(model_fit.override_text(tester_values))
    (folder / "corner_fit.svh").write_text(model_fit.override_text(corner_values))
    (folder / "sigmas.svh").write_text("".join(f"    localparam real {name} = {value:.9g};\n"
                                               for name, value in sigmas.items()))
    done = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "yield_dies",
         "-P", f"yield_dies.DIES={count}", "-P", f"yield_dies.SEED={seed}", "-P", f"yield_dies.TESTER_TRIM={tester_trim}",
         "-o", str(folder / "dies.vvp"), *(str(Path(root) / source) for source in SOURCES)],
        capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise waves.MeasureError(f"iverilog: {(done.stdout + done.stderr).strip()[:300]}")


def simulate(folder, name, count, *arguments):
    """Runs the compiled dies, logs to NAME.log, and returns what they printed."""
    folder = Path(folder)
    done = subprocess.run(["vvp", "-n", str(folder / "dies.vvp"), *arguments], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    finished = re.findall(r"^dies_done = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or finished != [str(count)]:
        raise waves.MeasureError(f"vvp did not finish the {name} dies, see {folder / name}.log")
    return done.stdout


def run(folder, count, tester_trim, n0=trim.N0):
    """Tester widths of the compiled dies, their production trim, and their widths at the corner.
    Returns (tester widths, TRIM or None for each die, corner widths of the trimmed dies)."""
    folder = Path(folder)
    tester = read(simulate(folder, "tester", count), "tester", range(count), 2)
    picked = pick(tester, tester_trim, n0)
    (folder / "trims.txt").write_text(trims_text(picked))
    trimmed = [die for die, code in picked.items() if code is not None]
    text = simulate(folder, "corner", count, f"+trims={folder / 'trims.txt'}")
    return tester, picked, read(text, "corner", trimmed, len(CODES))
