#!/usr/bin/env python3
"""The closed loop on mismatched dies at slow and with the inductor's tolerance at tt.

Writes doc/loop_mismatch.md. Run by `make loop_mismatch`.
"""

import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402

ROOT = simulate.ROOT
OUT = ROOT / "build/verify/loop_mismatch"
RECORD = ROOT / "doc/loop_mismatch.md"
SAMPLES = 5
VTEG = 0.06
# READY rises after 55 us on some mismatched dies at slow, so the mismatched
# dies get their first PHASE fall one whole period after the bench's 55 us
FIRST_FALL = "95u"
INDUCTORS = ["80u", "120u"]
FIGURES = ["trim_code", "ready_us", "settle_cycles", "iturnoff_ma"]


def config():
    corners = simulate.locked_corners()
    slow = dict(corners["slow"], name="slow_late",
                params=dict(corners["slow"].get("params", {}), vteg=VTEG, first_fall=FIRST_FALL))
    inductors = [dict(corners["tt"], name=f"tt_{value}h",
                      params=dict(corners["tt"].get("params", {}), vteg=VTEG, inductor=value))
                 for value in INDUCTORS]
    path = simulate.write_config("loop_mismatch", [slow, *inductors], [simulate.project_benches()["loop"]])
    # recorded, not judged: the bound cannot bind
    text = path.read_text()
    text += ('\n[[spec]]\nname = "loop_samples"\nfigure = "loop.settle_cycles"\nmin = -1e30\n'
             f'samples = {SAMPLES}\ncorners = ["slow_late"]\nreason = "mismatched dies at slow"\n')
    text += ('\n[[spec]]\nname = "loop_inductor"\nfigure = "loop.settle_cycles"\nmin = -1e30\n'
             f'corners = [{", ".join(chr(34) + corner["name"] + chr(34) for corner in inductors)}]\n'
             'reason = "the inductor at its tolerance, nominal die"\n')
    path.write_text(text)
    return path, slow["name"], [corner["name"] for corner in inductors]


def sim_command(path, corners, out, samples):
    return ["signoff", "sim", str(path), "loop", "--corner", ",".join(corners), "--samples", str(samples),
            "--out", str(out), "-j", "2"]


def planned(path, slow, inductors):
    return [sim_command(path, [slow], OUT / "samples", SAMPLES), sim_command(path, inductors, OUT / "inductors", 0)]


def sim(path, corners, out, samples):
    """signoff sim of the loop; a failed run is read from its own folder afterwards."""
    command = sim_command(path, corners, out, samples)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    return " ".join(str(part) for part in command), done.returncode


def started(runs):
    """When the earliest of the runs began, from the file times of its command line."""
    first = min((run / "command.log.cmd").stat().st_mtime for run in runs)
    return datetime.fromtimestamp(first, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def latest_ready(runs):
    """The latest READY of the runs that printed one, in us, as printed."""
    found = [result(run)[0].get("ready_us") for run in runs]
    found = [value for value in found if value]
    return max(found, key=float) if found else "not printed"


def result(run):
    """Figures of one run, or the reason it failed, from its command.log."""
    log = run / "command.log"
    if not log.is_file():
        raise simulate.RunError(f"{log} is missing")
    text = log.read_text(errors="replace")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    cpu = (run / "cpu.txt").read_text().split("=")[1].strip() if (run / "cpu.txt").is_file() else "not written"
    if all(name in figures for name in ("settle_cycles", "iturnoff_ma")):
        return figures, None, cpu
    errors = [line.strip() for line in text.splitlines() if line.startswith("loop: ")]
    reason = errors[-1] if errors else (text.strip().splitlines() or ["an empty log"])[-1]
    return figures, reason[:300], cpu


def main(again=True):
    path, slow, inductors = config()
    if again:
        made = simulate.provenance()
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "made.txt").write_text(made + "\n")
        commands = [sim(path, [slow], OUT / "samples", SAMPLES), sim(path, inductors, OUT / "inductors", 0)]
    else:
        kept = OUT / "made.txt"
        made = kept.read_text().strip() if kept.is_file() else "from runs whose commit was not kept"
        commands = []

    # signoff runs the nominal die beside the samples; it is listed first when it is there
    nominal = OUT / "samples/spec/loop" / slow
    samples = sorted((OUT / "samples/spec/loop").glob(f"{slow}_sample_*"),
                     key=lambda run: int(run.name.rsplit("_", 1)[1]))
    others = sorted(run for run in (OUT / "inductors/spec/loop").glob("tt_*") if run.is_dir())
    if len(samples) != SAMPLES or len(others) != len(inductors):
        found = ", ".join(run.name for run in samples + others) or "none"
        raise simulate.RunError(f"expected {SAMPLES} sample runs and {len(inductors)} inductor runs, found {found}; "
                                f"see {OUT.relative_to(ROOT)}/*.log")
    runs = ([nominal] if nominal.is_dir() else []) + samples + others

    lines = ["Generated by `verify/loop_mismatch.py` (`make loop_mismatch`). Do not edit by hand.", "",
             "# Closed loop with mismatch and the inductor's tolerance", "",
             f"Made {made}{'' if again else ' (runs started ' + started(runs) + ', record written again later)'},"
             " with the drawn DAC extracted and the other blocks on their schematics. Each run is the"
             f" loop bench at {VTEG * 1000:.0f} mV: the tester's trim on the die, then the closed loop until the code"
             " has held two adjacent codes for eight cycles, or 20 cycles.", "",
             f"The mismatched dies run at the slow corner (ss, 0.8 V, 0 C, passives high) with fixed seeds 1 to"
             f" {SAMPLES}. Their first PHASE fall is at {FIRST_FALL}s in place of 55 us, since READY rises after"
             f" 55 us on some mismatched dies at slow ({latest_ready(runs)} us at the latest below), and each run"
             " checks that its own READY rose before that fall. signoff runs the nominal die there too, listed first. The inductor runs are"
             " the nominal die at tt (0.9 V, 27 C) with"
             f" {' and '.join(value + 'H' for value in INDUCTORS)} in place of 100 uH.", "",
             "A failed run is listed with the first reason that its bench gave.", "",
             "| Run | Result | TRIM | READY (us) | Settle (cycles) | Turn-off current (mA) | CPU (s) |",
             "|---|---|---|---|---|---|---|"]
    failed = 0
    for run in runs:
        figures, reason, cpu = result(run)
        values = [figures.get(name, "") for name in FIGURES]
        if reason:
            failed += 1
            lines.append(f"| {run.name} | failed: {reason.replace('|', '/')} | {' | '.join(values)} | {cpu} |")
        else:
            lines.append(f"| {run.name} | ran | {' | '.join(values)} | {cpu} |")
    if commands:
        lines += ["", f"{len(runs) - failed} of {len(runs)} runs gave figures. The commands were:", ""]
        lines += [f"    {command.replace(str(ROOT) + '/', '')}    (exit {code})" for command, code in commands]
    else:
        lines += ["", f"{len(runs) - failed} of {len(runs)} runs gave figures. The record was written again from"
                  f" the run folders in `{OUT.relative_to(ROOT)}` (`verify/loop_mismatch.py --record`), which"
                  " keep no exit codes. The runs were made by:", ""]
        lines += [f"    {' '.join(str(part) for part in command).replace(str(ROOT) + '/', '')}"
                  for command in planned(path, slow, inductors)]
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"loop_mismatch: {len(runs) - failed} of {len(runs)} runs gave figures, written to {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(again="--record" not in sys.argv[1:]))
    except simulate.RunError as error:
        print(f"loop_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
