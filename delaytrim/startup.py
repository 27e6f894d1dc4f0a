"""Settling time and health of the reference after a supply ramp."""

import sys

import numpy as np

from delaytrim.waves import MeasureError, crossings, read_table, run_dir

COLUMNS = ["ix", "ih", "ib", "ready", "vdd"]
DESIGN = {"ix": 40e-9, "ih": 100e-9, "ib": 100e-9}
TOLERANCE = 0.01
FINAL_WINDOW = 5e-6

# The corners move the currents from 0.74 to 1.42 of their design values.
# A core left in its leakage state sits orders of magnitude below this band, and one
# still fed by the start-up sits well above it.
BAND = (0.5, 2.0)


def final_value(time, signal):
    """Mean over the last FINAL_WINDOW of the record."""
    if time[-1] - time[0] < 2 * FINAL_WINDOW:
        raise MeasureError("record is too short to take a final value")
    return float(np.mean(signal[time >= time[-1] - FINAL_WINDOW]))


def settle_time(time, signal, final, tolerance=TOLERANCE):
    """Time after which signal stays within tolerance of final.

    The exit from the band is interpolated between the last sample outside it and
    the next one. A signal outside the band at its last sample never settled.
    """
    band = tolerance * abs(final)
    error = np.abs(signal - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("signal is still outside its band at the end of the record")
    e0, e1 = error[last], error[last + 1]
    t0, t1 = time[last], time[last + 1]
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1))


def evaluate(table):
    """Figures of one start-up record, and the reasons it fails (empty when it passes)."""
    time = table["time"]
    figures = {}
    failures = []

    settle = {}
    for name, design in DESIGN.items():
        final = final_value(time, table[name])
        figures[f"{name}_final_na"] = final * 1e9
        settle[name] = settle_time(time, table[name], final) - time[0]
        low, high = BAND[0] * design, BAND[1] * design
        if not low <= final <= high:
            failures.append(
                f"{name} ends at {final * 1e9:.3g} nA, outside {low * 1e9:.3g} to {high * 1e9:.3g} nA")
    figures["settle_us"] = max(settle.values()) * 1e6

    ready = float(table["ready"][-1])
    supply = float(table["vdd"][-1])
    rises = crossings(time, table["ready"], 0.5 * supply, "rise")
    figures["ready_us"] = (rises[0] - time[0]) * 1e6 if rises.size else float("nan")
    figures["ready_end_v"] = ready
    if not ready > 0.5 * supply:
        failures.append(f"READY ends at {ready:.3g} V with VDD at {supply:.3g} V")
    return figures, failures


def main():
    try:
        table = read_table(run_dir() / "startup.dat", COLUMNS)
        figures, failures = evaluate(table)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name in ("settle_us", "ready_us", "ix_final_na", "ih_final_na", "ib_final_na", "ready_end_v"):
        print(f"{name} = {figures[name]:.6g}")
    for reason in failures:
        print(f"startup: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
