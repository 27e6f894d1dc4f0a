"""Code trajectory, settling and turn-off current of the closed-loop run."""

import re
import sys
from pathlib import Path

import numpy as np

from delaytrim import waves

NAMES = ("current", "pgate", "phase", "code", "supply", "vth")
RESET_CODE = 8
MIN_CYCLES = 20
MIN_TAIL = 4
# a run that ends before MIN_CYCLES must have held two adjacent codes this long
HOLD_CYCLES = 8
CODE_TOLERANCE = 0.1
RAIL_MARGIN = 0.1


def pulses(table):
    """(turn-on, turn-off) times of the power PMOS, from its real gate."""
    time, pgate = table["time"], table["pgate"]
    level = 0.5 * pgate.max()
    if level < 0.2:
        raise waves.MeasureError(f"PGATE never rises above {2 * level:.3f} V")
    starts = waves.crossings(time, pgate, level, "fall")
    ends = waves.crossings(time, pgate, level, "rise")
    result = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            break
        result.append((start, later[0]))
    return result


def cycles(table, edges):
    """One pulse for every PHASE-low interval from the first pulse on.

    An interval counts only when the record holds its closing PHASE rise.
    A low interval with no pulse or with two pulses stops the measurement.
    """
    time, phase = table["time"], table["phase"]
    level = 0.5 * (phase.max() + phase.min())
    if phase.max() - phase.min() < 0.3:
        raise waves.MeasureError("PHASE does not switch")
    falls = waves.crossings(time, phase, level, "fall")
    rises = waves.crossings(time, phase, level, "rise")
    if not edges:
        raise waves.MeasureError("no PMOS pulse in the record")
    first_on = edges[0][0]
    chosen = []
    for fall in falls:
        closing = rises[rises > fall]
        if closing.size == 0:
            break
        rise = closing[0]
        if rise < first_on:
            continue
        inside = [edge for edge in edges if fall <= edge[0] < rise]
        if len(inside) != 1:
            raise waves.MeasureError(
                f"PHASE low from {fall * 1e6:.2f} us holds {len(inside)} pulses")
        if inside[0][1] > rise:
            raise waves.MeasureError(f"pulse from {fall * 1e6:.2f} us runs into PHASE high")
        chosen.append(inside[0])
    return chosen


def codes_at(table, times):
    """CODE at each time, checked to be a whole number from 0 to 15."""
    values = waves.value_at(table["time"], table["code"], times)
    codes = np.rint(values)
    bad = np.abs(values - codes) > CODE_TOLERANCE
    if np.any(bad) or np.any(codes < 0) or np.any(codes > 15):
        index = int(np.argmax(bad | (codes < 0) | (codes > 15)))
        raise waves.MeasureError(f"CODE reads {values[index]:.3f} in cycle {index + 1}")
    return codes.astype(int)


def check_steps(codes):
    """The search moves one step every cycle, except at the skipped first
    edge after reset and where it saturates at 0 or 15."""
    if len(codes) == 0:
        raise waves.MeasureError("no cycles")
    if codes[0] != RESET_CODE:
        raise waves.MeasureError(f"first cycle runs at code {codes[0]}, not {RESET_CODE}")
    for index in range(1, len(codes)):
        step = codes[index] - codes[index - 1]
        if abs(step) == 1:
            continue
        if step == 0 and (index == 1 or codes[index] in (0, 15)):
            continue
        raise waves.MeasureError(
            f"code goes from {codes[index - 1]} to {codes[index]} "
            f"between cycles {index} and {index + 1}")


def settle_index(codes, tail=MIN_TAIL):
    """Index of the first cycle from which every code lies within two
    adjacent codes, or None when that tail is shorter than tail cycles."""
    codes = list(codes)
    low = high = codes[-1]
    start = len(codes) - 1
    for index in range(len(codes) - 2, -1, -1):
        low, high = min(low, codes[index]), max(high, codes[index])
        if high - low > 1:
            break
        start = index
    if len(codes) - start < tail:
        return None
    return start


def check_rails(table):
    """VTH stays between the rails. A node far outside them is a false
    solution of the solver, not a state of the circuit."""
    time, vth = table["time"], table["vth"]
    top = table["supply"].max() + RAIL_MARGIN
    outside = (vth > top) | (vth < -RAIL_MARGIN)
    if np.any(outside):
        index = int(np.argmax(outside))
        raise waves.MeasureError(
            f"VTH reads {vth[index]:.3f} V at {time[index] * 1e6:.2f} us, outside the rails: "
            "the solver left the circuit")


def _logged_time(log, name, missing):
    """The one positive time printed as name = value in a deck's log."""
    log = Path(log)
    if not log.is_file():
        raise waves.MeasureError(f"{log} is missing")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if len(found) != 1:
        raise waves.MeasureError(f"{log} holds {len(found)} {name} lines{missing}")
    try:
        value = float(found[0])
    except ValueError:
        raise waves.MeasureError(f"{log}: {name} is not a number: {found[0]!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise waves.MeasureError(f"{log}: {name} of {found[0]} is not a time")
    return value


def run_end(log):
    """Time in s at which the deck's run ended, from its run_end_us line."""
    return _logged_time(log, "run_end_us", ", expected 1") * 1e-6


def ready_rise(log):
    """Time in s at which READY first rose, from the deck's ready_rise measurement."""
    return _logged_time(log, "ready_rise", ", so READY never rose or the log is garbled")


def cut(table, end):
    """The table's rows up to end. linearize fills the grid past a paused run's last point."""
    keep = table["time"] <= end
    if np.count_nonzero(keep) < 2:
        raise waves.MeasureError(f"the record holds no rows before {end * 1e6:.2f} us")
    return {name: values[keep] for name, values in table.items()}


def analyse(table):
    check_rails(table)
    edges = cycles(table, pulses(table))
    if len(edges) < HOLD_CYCLES:
        raise waves.MeasureError(f"{len(edges)} cycles in the record, {HOLD_CYCLES} needed")
    starts = np.array([edge[0] for edge in edges])
    stops = np.array([edge[1] for edge in edges])
    codes = codes_at(table, starts)
    check_steps(codes)
    # A run that ended early must have ended on a held code, which the deck checks;
    # this is the same check on the measured cycles.
    tail = MIN_TAIL if len(edges) >= MIN_CYCLES else HOLD_CYCLES
    start = settle_index(codes, tail)
    if start is None:
        if len(edges) < MIN_CYCLES:
            raise waves.MeasureError(
                f"the record ends after {len(edges)} cycles without {HOLD_CYCLES} held ones: "
                f"{' '.join(map(str, codes))}")
        raise waves.MeasureError(f"the code never settles: {' '.join(map(str, codes))}")
    currents = waves.value_at(table["time"], table["current"], stops)
    # Cycle 1 runs at the reset code, so a search that starts inside its
    # final pair of codes settles in 1 cycle.
    return {
        "codes": codes,
        "turnoff_ma": currents * 1e3,
        "settle_cycles": start + 1,
        "iturnoff_ma": float(np.max(np.abs(currents[start:]))) * 1e3,
    }


def main():
    try:
        folder = waves.run_dir()
        table = waves.read_table(folder / "loop.txt", NAMES)
        result = analyse(cut(table, run_end(folder / "run.log")))
    except waves.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for index, code in enumerate(result["codes"], 1):
        print(f"code_cycle_{index:02d} = {code}")
    print(f"settle_cycles = {result['settle_cycles']}")
    print(f"iturnoff_ma = {result['iturnoff_ma']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
