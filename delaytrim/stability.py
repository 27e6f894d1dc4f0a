"""Open-loop gain of the reference's beta-multiplier cores."""

import math
import re

import numpy as np

from delaytrim.waves import MeasureError, read_table

# PMOS diode node of each core, where its loop is opened
CORES = {"xhp": "gate_px", "hp": "gate_ph"}
START = "start"

# The open core's diode must return the level it is driven at, within this, or the
# operating point of the .ac run is not the running core's.
LEVEL_TOLERANCE = 1e-3

# degrees from the drive at the lowest frequency, for a positive loop
PHASE_TOLERANCE = 10


def _logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def _is_mos(words):
    return len(words) > 5 and words[0][0] in "xXmM" and "fet" in words[5].lower()


def open_loops(netlist, cell="iref", name="iref_open"):
    """The cell's subcircuit renamed to name, with the loop of each core opened.

    In each core the one MOS whose gate is on the PMOS diode node but whose drain is
    not gets its gate moved to a new port loop_CORE, which the bench drives. A copy of
    that device with its gate left on the diode keeps the node's load, and its drain
    goes to a port replica_CORE, which the bench holds at the original drain's level.
    START becomes a port too, so the bench can hold the start-up off. Returns the text
    and, for each core, the node that the opened device drained into.
    """
    lines = _logical_lines(netlist)
    header = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE)
    begin = next((index for index, line in enumerate(lines) if header.match(line)), None)
    if begin is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(begin + 1, len(lines))
                if re.match(r"^\s*\.(ends|subckt)\b", lines[index], re.IGNORECASE)), None)
    closing = lines[end].split() if end is not None else []
    if not closing or closing[0].lower() != ".ends" or [word.lower() for word in closing[1:]] not in ([], [cell.lower()]):
        raise MeasureError(f"subcircuit {cell} has no .ends of its own")

    body = lines[begin + 1:end]
    nodes = {word.lower() for line in body for word in line.split()[1:5]}
    if START not in nodes:
        raise MeasureError(f"subcircuit {cell} has no node {START}")

    drains = {}
    for core, diode in CORES.items():
        found = [index for index, line in enumerate(body)
                 if _is_mos(line.split()) and line.split()[2].lower() == diode
                 and line.split()[1].lower() != diode]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} mirror devices on {diode}, expected one")
        words = body[found[0]].split()
        drains[core] = words[1]
        opened = words.copy()
        opened[2] = f"loop_{core}"
        replica = words.copy()
        replica[0] = f"{words[0]}_replica"
        replica[1] = f"replica_{core}"
        body[found[0]] = " ".join(opened)
        body.append(" ".join(replica))

    ports = lines[begin].split()[2:]
    ports += [word for core in CORES for word in (f"loop_{core}", f"replica_{core}")] + [START]
    text = [f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]
    return "\n".join(text) + "\n", drains


def margin_db(magnitude):
    """Margin of the largest |T| below one, in dB."""
    magnitude = np.asarray(magnitude, dtype=float)
    if magnitude.size == 0:
        raise MeasureError("no loop gain points")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("loop gain is not finite and positive")
    return -20 * math.log10(float(magnitude.max()))


def read_gain(path):
    """(frequency, |T|, phase of T in degrees) from a wrdata file of mag and ph over an .ac sweep."""
    table = read_table(path, ["magnitude", "phase"])
    if np.any(table["time"] <= 0):
        raise MeasureError(f"{path}: frequency is not positive")
    return table["time"], table["magnitude"], np.degrees(table["phase"])


def read_levels(path, names):
    """Values of an ngspice wrdata file written after one operating point, as {name: value}."""
    try:
        words = open(path).read().split()
    except OSError:
        raise MeasureError(f"{path} is missing") from None
    if len(words) != 2 * len(names):
        raise MeasureError(f"{path}: {len(words)} values, expected {2 * len(names)}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: value is not finite")
    return {name: values[2 * index + 1] for index, name in enumerate(names)}


def evaluate(levels, gains):
    """Figures and failures of the opened cores.

    levels maps each core to (drive, returned) in V at the .ac operating point, and
    gains maps it to (frequency, |T|, phase in degrees). A loop whose gain is not in
    phase with its drive at the lowest frequency is not the positive loop of a beta
    multiplier, so its margin would mean nothing.
    """
    if set(levels) != set(CORES) or set(gains) != set(CORES):
        raise MeasureError(f"expected the cores {', '.join(CORES)}")
    figures = {}
    failures = []
    for core in CORES:
        drive, returned = levels[core]
        if not (math.isfinite(drive) and math.isfinite(returned)):
            raise MeasureError(f"{core} level is not finite")
        frequency, magnitude, phase = gains[core]
        figures[f"gain_margin_{core}_db"] = margin_db(magnitude)
        figures[f"dc_gain_{core}_db"] = 20 * math.log10(float(magnitude[np.argmin(frequency)]))
        figures[f"dc_phase_{core}_deg"] = float(phase[np.argmin(frequency)])
        figures[f"peak_{core}_hz"] = float(frequency[np.argmax(magnitude)])
        figures[f"level_error_{core}_mv"] = (returned - drive) * 1e3
        lowest = np.argmin(frequency)
        if abs(phase[lowest]) > PHASE_TOLERANCE:
            failures.append(f"{core} loop gain is {phase[lowest]:.3g} degrees from its drive at {frequency[lowest]:.3g} Hz, not a positive loop")
        if abs(returned - drive) > LEVEL_TOLERANCE:
            failures.append(f"{core} core returns {returned:.4f} V for {drive:.4f} V, so its operating point is not the running one")
    figures["gain_margin_db"] = min(figures[f"gain_margin_{core}_db"] for core in CORES)
    return figures, failures
