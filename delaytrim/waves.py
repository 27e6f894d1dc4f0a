"""Reading ngspice wrdata tables and finding edges in them."""

import math
import os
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
