"""Reading ngspice wrdata tables and finding edges in them."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot give a trustworthy figure."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, names):
    """Columns of an ngspice `wrdata` file as {name: array}.

    wrdata writes a time column before every vector, so a file of n vectors has
    2n columns. Every row must have them all and every value must be finite.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def crossings(time, signal, level, edge):
    """Times where signal crosses level, linearly interpolated. edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    """signal interpolated at the times in when, which must lie inside the record."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasureError("asked for a value outside the record")
    return np.interp(when, time, signal)


def pulses(time, signal, level):
    """(start, width) of every whole high pulse of signal about level.

    A record that ends inside a pulse gives a MeasureError, since that pulse's
    width is unknown.
    """
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    falls = falls[falls > (rises[0] if rises.size else np.inf)]
    if rises.size != falls.size:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling edges")
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasureError("edges are out of order")
    return list(zip(rises, falls - rises))


# VTH watch for the timer's decks. The run stops at the first point outside the rails and
# ngspice exits 1 with a line that names the time, since a run whose solver has left the
# circuit otherwise crawls on to its time-out. The deck needs a source on rail_top at
# vdd + 0.1 and v(xtimer.vth) and v(rail_top) saved.
RAIL_SOURCE = "Vrail rail_top 0 {vdd + 0.1}"
RAIL_SAVES = "v(xtimer.vth) v(rail_top)"
RAIL_WATCH = [
    "stop when v(xtimer.vth) < -0.1",
    "stop when v(xtimer.vth) > v(rail_top)",
]
RAIL_CHECK = [
    "let last = length(time) - 1",
    "let vth_end = v(xtimer.vth)[last]",
    "let top_end = v(rail_top)[last]",
    "if (vth_end lt -0.1) or (vth_end gt top_end)",
    "  let time_us = time[last] * 1e6",
    '  echo "rail: VTH reads $&vth_end V at $&time_us us, outside the rails"',
    "  quit 1",
    "end",
]
RAIL_MARK = "rail: "


def rail_message(log):
    """The rail watch's line in an ngspice log, or None when the run stayed inside."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith(RAIL_MARK):
            return line[len(RAIL_MARK):].strip()
    return None


CPU_FILE = "cpu.txt"


def write_cpu(folder=None):
    """Writes the user and system CPU of this process and of every child it has waited for
    to cpu.txt in the run's folder, which verify/cpu_table.py reads."""
    folder = Path(folder) if folder is not None else run_dir()
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    (folder / CPU_FILE).write_text(f"cpu_s = {total:.2f}\n")
    return total


def report(name, figures, failures):
    """Prints the figures and the reasons for failing, and returns the exit code."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for reason in failures:
        print(f"{name}: {reason}", file=sys.stderr)
    return 1 if failures else 0


def post_main(name, filename, columns, evaluate):
    """A post's main: evaluate the run's table, print its figures, and fail on any reason given."""
    try:
        figures, failures = evaluate(read_table(run_dir() / filename, columns))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return report(name, figures, failures)
