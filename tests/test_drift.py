import pytest

from delaytrim import drift
from delaytrim.waves import MeasureError


def widths(card0=2500.0, card70=2500.0, plain0=2500.0, plain70=2500.0, low=2500.0, high=2500.0):
    return {"reference": (500.0, 2500.0), "card_0c": (505.0, card0), "plain_0c": (497.0, plain0),
            "card_70c": (494.0, card70), "plain_70c": (506.0, plain70),
            "supply_0.8v": (499.0, low), "supply_1.0v": (502.0, high)}


def test_known_answer():
    found = drift.figures(widths(card0=2505.0, card70=2490.0, plain0=2460.0, plain70=2575.0,
                                 low=2495.0, high=2505.0))
    assert found["code15_change_pct_card_0c"] == pytest.approx(0.2)
    assert found["drift_pct"] == pytest.approx(0.4)
    assert found["drift_plain_pct"] == pytest.approx(3.0)
    assert found["supply_term_pct"] == pytest.approx(0.4)
    assert found["code0_change_ns_card_70c"] == pytest.approx(-6.0)


def test_worst_in_both_orders():
    assert drift.figures(widths(card0=2510.0, card70=2495.0))["drift_pct"] == pytest.approx(0.4)
    assert drift.figures(widths(card0=2495.0, card70=2510.0))["drift_pct"] == pytest.approx(0.4)
    assert drift.figures(widths(low=2510.0, high=2500.0))["supply_term_pct"] == pytest.approx(0.4)


def test_missing_run_fails():
    given = widths()
    del given["card_70c"]
    with pytest.raises(MeasureError, match="card_70c"):
        drift.figures(given)


def test_garbled_width_fails():
    given = widths()
    given["supply_1.0v"] = (500.0, float("nan"))
    with pytest.raises(MeasureError):
        drift.figures(given)
