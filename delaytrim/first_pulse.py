"""Width of the first pulse after READY against the width that the run settles to."""

import sys

import numpy as np

from delaytrim.waves import MeasureError, crossings, post_main, pulses

COLUMNS = ["pmos_on", "phase", "ready", "vdd", "vth"]

# the bench puts its first PHASE fall 0.1 us after READY
MAX_LEAD = 0.5e-6
SETTLED_PULSES = 3
SETTLED_SPREAD = 0.002
MIN_PULSES = 6


def evaluate(table):
    """Figures of one record, and the reasons it fails (empty when it passes).

    Every signal is sliced at half the final supply. The settled width is the mean of
    the last SETTLED_PULSES pulses, which must agree within SETTLED_SPREAD.
    """
    time = table["time"]
    level = 0.5 * float(table["vdd"][-1])
    if level <= 0:
        raise MeasureError("the supply never came up")

    ready_rises = crossings(time, table["ready"], level, "rise")
    if ready_rises.size == 0:
        raise MeasureError("READY never rises")
    ready = ready_rises[0]
    phase_falls = crossings(time, table["phase"], level, "fall")
    phase_rises = crossings(time, table["phase"], level, "rise")
    after = phase_falls[phase_falls > ready]
    if after.size == 0 or after[0] - ready > MAX_LEAD:
        raise MeasureError("no PHASE fall right after READY")

    # whole PHASE lows after READY, and the pulses up to the end of the last one
    lows = [(fall, phase_rises[phase_rises > fall][0]) for fall in after if np.any(phase_rises > fall)]
    if not lows:
        raise MeasureError("no whole PHASE low after READY")
    kept = time <= lows[-1][1]
    found = pulses(time[kept], table["pmos_on"][kept], level)

    failures = []
    early = [start for start, _ in found if start < after[0]]
    if early:
        failures.append(f"{len(early)} pulses before the first PHASE fall after READY")
    if crossings(time, table["ready"], level, "fall").size:
        failures.append("READY falls again")

    widths = []
    for fall, rise in lows:
        inside = [width for start, width in found if fall < start < rise]
        if len(inside) != 1:
            failures.append(f"{len(inside)} pulses in the PHASE low from {fall * 1e6:.3f} us")
        widths.append(inside[0] if inside else None)
    if widths[0] is None:
        raise MeasureError("no pulse on the first PHASE fall after READY")
    whole = [width for width in widths if width is not None]
    if len(whole) < MIN_PULSES:
        raise MeasureError(f"{len(whole)} pulses after READY, at least {MIN_PULSES} are needed")

    last = np.array(whole[-SETTLED_PULSES:])
    settled = float(np.mean(last))
    if np.ptp(last) > SETTLED_SPREAD * settled:
        raise MeasureError(f"the last {SETTLED_PULSES} widths spread by {np.ptp(last) * 1e9:.3g} ns, not settled")

    first = whole[0]
    figures = {
        "ready_us": ready * 1e6,
        "lead_ns": (after[0] - ready) * 1e9,
        "first_width_ns": first * 1e9,
        "second_width_ns": whole[1] * 1e9,
        "settled_width_ns": settled * 1e9,
        "width_error_pct": abs(first - settled) / settled * 100,
        "pulses": len(whole),
    }
    return figures, failures


def main():
    return post_main("first_pulse", "first_pulse.dat", COLUMNS, evaluate)


if __name__ == "__main__":
    sys.exit(main())
