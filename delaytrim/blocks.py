"""Decks of benches/ run on a corner's models and cells, and the model's nominal fit from them."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from delaytrim import model_fit, waves

COMPARATOR_SLOPES = {"35": 35e3, "70": 70e3, "140": 140e3}

# Placed after the corner's header, this turns the kit's mismatch off for a nominal die.
MISMATCH_OFF = ".param MC_MM_SWITCH=0"

TESTER_TEMP = 27
TESTER_VDD = 0.9


def tester_conditions():
    """Lines that move a deck from its corner to the tester's temperature and supply."""
    return [f".temp {TESTER_TEMP}", f".param vdd={TESTER_VDD}"]


def deck_text(deck, header, netlist, root, extra=()):
    """A deck of benches/ with the corner's models and cells, and any extra lines, after its title."""
    title, body = Path(deck).read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}", *extra, body]
    return re.sub(r"\$ROOT\b", str(root), "\n".join(lines))


def run(folder, name, text):
    """Runs one deck in its own folder. Returns the folder and the output."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, capture_output=True, text=True)
    (run_folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise waves.MeasureError(f"ngspice failed in {run_folder}, see run.log")
    return run_folder, done.stdout


def printed(output, name):
    """The number printed once as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)", output, re.M)
    if len(found) != 1:
        raise waves.MeasureError(f"{name} is printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise waves.MeasureError(f"{name} is not a number: {found[0]}") from None


def fit_runs(folder, header, netlist, root, supply, extra=(), prefix=""):
    """The model's block runs, threshold and ramp from model_blocks and the comparator's delay
    against slope. Returns (VTH at each CODE, slope at each TRIM, {slope: delay})."""
    root = Path(root)
    blocks_text = deck_text(root / "benches/model_blocks.sp", header, netlist, root, extra)
    comparator_text = deck_text(root / "benches/comparator.sp", header, netlist, root, extra)
    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks_run = pool.submit(run, folder, f"{prefix}blocks", blocks_text)
        comparator_run = pool.submit(run, folder, f"{prefix}comparator", comparator_text)
        run_folder, _ = blocks_run.result()
        _, output = comparator_run.result()

    table = waves.read_table(run_folder / "blocks.dat", ["vth", "ramp", "ready"])
    start = model_fit.WINDOW_START_US * 1e-6
    if waves.value_at(table["time"], table["ready"], start)[0] < supply / 2:
        raise waves.MeasureError("READY is still low at the first window")
    vth = model_fit.thresholds(table)
    slopes = model_fit.slopes(table)

    delays = {slope: printed(output, f"td_ns_{name}") * 1e-9 for name, slope in COMPARATOR_SLOPES.items()}
    return vth, slopes, delays
