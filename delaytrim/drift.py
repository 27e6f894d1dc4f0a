"""Drift of the trimmed code-15 width with temperature and supply."""

import math

from delaytrim.waves import MeasureError

TEMPS = (0, 70)
SUPPLIES = (0.8, 1.0)


def run_names():
    """The runs besides the reference at 27 C and 0.9 V."""
    names = [f"{kind}_{temp}c" for temp in TEMPS for kind in ("card", "plain")]
    return names + [f"supply_{supply:.1f}v" for supply in SUPPLIES]


def figures(widths):
    """Figures from {run name: (code 0 width, code 15 width)} in ns, with 'reference' among them."""
    missing = [name for name in ["reference", *run_names()] if name not in widths]
    if missing:
        raise MeasureError(f"no widths for {', '.join(missing)}")
    for name, pair in widths.items():
        if len(pair) != 2 or not all(math.isfinite(value) and value > 0 for value in pair):
            raise MeasureError(f"{name} has no pair of positive widths: {pair!r}")

    code0, code15 = widths["reference"]
    result = {"code0_ns": code0, "code15_ns": code15}
    for name in run_names():
        result[f"code15_change_pct_{name}"] = (widths[name][1] / code15 - 1) * 100
        result[f"code0_change_ns_{name}"] = widths[name][0] - code0

    result["drift_pct"] = max(abs(result[f"code15_change_pct_card_{temp}c"]) for temp in TEMPS)
    result["drift_plain_pct"] = max(abs(result[f"code15_change_pct_plain_{temp}c"]) for temp in TEMPS)
    low, high = (widths[f"supply_{supply:.1f}v"][1] for supply in SUPPLIES)
    result["supply_term_pct"] = abs(high - low) / code15 * 100
    return result
