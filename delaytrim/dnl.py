"""Pulse widths at CODE 0 to 15 and their differential nonlinearity."""

import sys

import numpy as np

from delaytrim.waves import MeasureError, crossings, pulses, read_table, run_dir, value_at

COLUMNS = ["pmos_on", "phase", "ready", "vdd"]
CODES = 16

# A mean step far below the design's 133 ns means the pulses do not follow CODE
# at all (for example every pulse cut short at its start), and the DNL and the
# smallest step of such a record would be meaningless.
MIN_MEAN_STEP = 10e-9


def widths(table):
    """Width of the PMOS_ON pulse in each PHASE-low window, in seconds.

    Every window must hold exactly one whole pulse, so a missed or doubled pulse
    cannot shift the widths onto the wrong codes.
    """
    time = table["time"]
    supply = float(table["vdd"][-1])
    if not supply > 0.5:
        raise MeasureError(f"VDD ends at {supply:.3g} V")
    level = supply / 2

    falls = crossings(time, table["phase"], level, "fall")
    rises = crossings(time, table["phase"], level, "rise")
    if falls.size != CODES:
        raise MeasureError(f"{falls.size} PHASE falls, expected {CODES}")
    ready = value_at(time, table["ready"], falls)
    if np.any(ready < level):
        code = int(np.argmax(ready < level))
        raise MeasureError(f"READY is low when PHASE falls for code {code}")
    ends = [rises[rises > fall] for fall in falls]
    if any(end.size == 0 for end in ends):
        raise MeasureError("the record ends while PHASE is low")

    found = pulses(time, table["pmos_on"], level)
    result = []
    for code, fall in enumerate(falls):
        end = ends[code][0]
        inside = [width for start, width in found if fall < start < end]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} pulses while PHASE is low for code {code}")
        result.append(inside[0])
    if len(found) != CODES:
        raise MeasureError(f"{len(found)} pulses, expected {CODES}")
    return np.array(result)


def linearity(width):
    """Largest |step / mean step - 1| in LSB, and the smallest step, from the widths."""
    width = np.asarray(width, dtype=float)
    if width.shape != (CODES,):
        raise MeasureError(f"{width.size} widths, expected {CODES}")
    steps = np.diff(width)
    mean = (width[-1] - width[0]) / (CODES - 1)
    if not mean > MIN_MEAN_STEP:
        raise MeasureError(f"the mean step is {mean * 1e9:.3g} ns, so the widths do not follow CODE")
    return float(np.max(np.abs(steps / mean - 1))), float(np.min(steps))


def figures(width):
    """Widths, mean step, DNL and smallest step, as the benches print them."""
    width = np.asarray(width, dtype=float)
    dnl, smallest = linearity(width)
    result = {f"width_ns_{code:02d}": value * 1e9 for code, value in enumerate(width)}
    result["mean_step_ns"] = (width[-1] - width[0]) / (CODES - 1) * 1e9
    result["dnl_max_lsb"] = dnl
    result["min_step_ns"] = smallest * 1e9
    result.update(step_errors(width))
    return result


def step_errors(width):
    """Each step's error, step / mean step - 1 in LSB, named by the code it starts from."""
    width = np.asarray(width, dtype=float)
    linearity(width)
    steps = np.diff(width)
    mean = (width[-1] - width[0]) / (CODES - 1)
    return {f"step_{code:02d}_lsb": float(step / mean - 1) for code, step in enumerate(steps)}


def evaluate(table):
    return figures(widths(table))


def main():
    try:
        figures = evaluate(read_table(run_dir() / "dnl.dat", COLUMNS))
    except MeasureError as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
