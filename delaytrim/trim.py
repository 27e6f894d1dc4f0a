"""Production trim: pick TRIM from the widths at codes 0 and 15, measured at 27 C and 0.9 V."""

import math

# Units of I_U that the DAC always sources, from VTH(code 0) over the VTH step at tt. The
# present three units give 3.00 (make mismatch); 2.99 moves the tester's prediction by
# under 1 ns, so the procedure keeps it.
N0 = 2.99

TARGET_NS = {0: 500.0, 15: 2500.0}
LIMIT_FRACTION = {0: 0.10, 15: 0.06}
# The tester aims both predicted widths this fraction short of their targets.
AIM_SHORT = 0.0008
TRIM_CODES = range(16)


class TrimError(ValueError):
    """Widths from the tester that no trim can be picked from."""


class Rejected(Exception):
    """A die that no TRIM brings within both limits. It carries the least bad
    TRIM and its predicted widths, for the test log."""

    def __init__(self, trim, predicted):
        self.trim = trim
        self.predicted = predicted
        misses = ", ".join(f"code {code} {100 * error:+.1f}%" for code, error in errors(predicted).items()
                           if abs(error) > LIMIT_FRACTION[code])
        super().__init__(f"die rejected: no TRIM brings both codes within their limits "
                         f"(best TRIM {trim}: {misses})")


def ratio(trim):
    """Delay factor of the ramp mirror: 40 + TRIM units on its input, 60 - TRIM on its output."""
    if trim not in TRIM_CODES:
        raise TrimError(f"TRIM {trim!r} is not a code from 0 to 15")
    return (40 + trim) / (60 - trim)


def _width(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise TrimError(f"{name} must be a positive width in ns, not {value!r}")
    return number


def predict(width0_ns, width15_ns, measured_trim, trim, n0):
    """Widths at codes 0 and 15 for another TRIM.

    The ramp part of the width, step * (N0 + CODE), scales with the mirror factor,
    and the comparator and gate delay t_d does not.
    """
    step = (width15_ns - width0_ns) / 15
    delay = width0_ns - step * n0
    scaled = step * ratio(trim) / ratio(measured_trim)
    return {0: scaled * n0 + delay, 15: scaled * (n0 + 15) + delay}


def errors(widths):
    """Error of each code against its target, as a fraction of the target."""
    return {code: (widths[code] - TARGET_NS[code]) / TARGET_NS[code] for code in TARGET_NS}


def within_limits(widths):
    return all(abs(error) <= LIMIT_FRACTION[code] for code, error in errors(widths).items())


def pick(width0_ns, width15_ns, measured_trim, n0):
    """TRIM whose predicted widths sit closest to their targets less AIM_SHORT, each error
    counted against its own limit. Returns (trim, predicted widths), and raises Rejected
    when even that TRIM leaves a predicted width outside its limit."""
    width0_ns = _width(width0_ns, "code 0 width")
    width15_ns = _width(width15_ns, "code 15 width")
    ratio(measured_trim)
    if not 0 < n0 < 15:
        raise TrimError(f"N0 of {n0!r} is out of range")
    if width15_ns <= width0_ns:
        raise TrimError(f"code 15 ({width15_ns} ns) is not longer than code 0 ({width0_ns} ns)")

    def cost(trim):
        widths = predict(width0_ns, width15_ns, measured_trim, trim, n0)
        aimed = {code: widths[code] / (1 - AIM_SHORT) for code in widths}
        return max(abs(error) / LIMIT_FRACTION[code] for code, error in errors(aimed).items())

    best = min(TRIM_CODES, key=lambda trim: (cost(trim), trim))
    predicted = predict(width0_ns, width15_ns, measured_trim, best, n0)
    if not within_limits(predicted):
        raise Rejected(best, predicted)
    return best, predicted
