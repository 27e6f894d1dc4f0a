import math

import pytest

from delaytrim import trim

N0 = 2.6


def widths(scale, delay_ns, measured_trim):
    """Widths of a die whose ramp part is scale times nominal at TRIM 7, measured at measured_trim."""
    step = 133.333 * scale * trim.ratio(measured_trim) / trim.ratio(7)
    return step * N0 + delay_ns, step * (N0 + 15) + delay_ns


def test_ratio_end_points():
    assert trim.ratio(0) == pytest.approx(40 / 60)
    assert trim.ratio(15) / trim.ratio(0) == pytest.approx(1.8333, abs=1e-3)


def test_nominal_die_keeps_nominal_trim():
    assert trim.pick(*widths(1.0, 153.3, 7), 7, N0)[0] == 7


def test_known_answer_slow_die():
    # a die 18% short needs the ramp 1.22 times slower, which TRIM 12 gives from 7
    assert trim.ratio(12) / trim.ratio(7) == pytest.approx(1.2216, abs=1e-3)
    picked, predicted = trim.pick(*widths(1 / 1.2216, 153.3, 7), 7, N0)
    assert picked == 12
    assert predicted[15] == pytest.approx(2500, rel=0.002)


def test_known_answer_fast_die_measured_elsewhere():
    # the same answer must come from a measurement at another trim
    for measured in (0, 15):
        assert trim.pick(*widths(1 / 1.2216, 153.3, measured), measured, N0)[0] == 12


def test_picks_short_rather_than_long():
    # TRIM 7 leaves code 15 1.92% short and TRIM 8 1.83% long. Aimed 0.08% short, 7 is the
    # nearer; without the aim 8 would be.
    scale = (0.9808 * 2500 - 153.3) / (133.333 * (N0 + 15))
    w0, w15 = widths(scale, 153.3, 7)
    assert w15 == pytest.approx(0.9808 * 2500, rel=1e-4)
    assert trim.predict(w0, w15, 7, 8, N0)[15] == pytest.approx(1.0183 * 2500, rel=1e-3)
    picked, predicted = trim.pick(w0, w15, 7, N0)
    assert picked == 7
    assert predicted[15] == pytest.approx(w15, rel=1e-9)


def test_aim_decides_between_neighbours(monkeypatch):
    scale = (0.9808 * 2500 - 153.3) / (133.333 * (N0 + 15))
    monkeypatch.setattr(trim, "AIM_SHORT", 0.0)
    assert trim.pick(*widths(scale, 153.3, 7), 7, N0)[0] == 8


def test_ramp_40_percent_fast_is_rejected():
    # widths at 0.6 of nominal: TRIM 15 slows the ramp by only 1.38 from 7, so code 15
    # stays about 16% short
    with pytest.raises(trim.Rejected) as rejected:
        trim.pick(*widths(0.6, 153.3, 7), 7, N0)
    assert rejected.value.trim == 15
    assert trim.errors(rejected.value.predicted)[15] == pytest.approx(-0.16, abs=0.01)
    assert "die rejected" in str(rejected.value)


def test_ramp_50_percent_slow_is_rejected():
    # TRIM 0 speeds the ramp by 1.33 from 7, which leaves code 15 about 12% long
    with pytest.raises(trim.Rejected) as rejected:
        trim.pick(*widths(1.5, 153.3, 7), 7, N0)
    assert rejected.value.trim == 0
    assert trim.errors(rejected.value.predicted)[15] > trim.LIMIT_FRACTION[15]


def test_edges_of_the_trim_range_are_accepted():
    # widths at 0.7 and 1.4 of nominal still come within both limits, at the ends of the range
    assert trim.pick(*widths(0.7, 153.3, 7), 7, N0)[0] == 15
    assert trim.pick(*widths(1.4, 153.3, 7), 7, N0)[0] == 0


def test_errors_are_signed_fractions():
    assert trim.errors({0: 550.0, 15: 2350.0}) == pytest.approx({0: 0.1, 15: -0.06})
    assert trim.errors({0: 450.0, 15: 2650.0}) == pytest.approx({0: -0.1, 15: 0.06})


def test_worst_of_both_codes_counts():
    # the same width at code 15 with two different delays: code 0 must steer the pick
    long_delay = trim.pick(*widths(1.0, 153.3 + 60, 7), 7, N0)[0]
    short_delay = trim.pick(*widths(1.0, 153.3 - 60, 7), 7, N0)[0]
    assert long_delay < 7 < short_delay or long_delay <= 7 <= short_delay
    assert long_delay != short_delay


@pytest.mark.parametrize("bad", [None, "", "abc", "nan", float("inf"), -5.0, 0.0])
def test_garbled_width_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.pick(bad, 2400.0, 7, N0)
    with pytest.raises(trim.TrimError):
        trim.pick(500.0, bad, 7, N0)


def test_swapped_codes_fail():
    with pytest.raises(trim.TrimError):
        trim.pick(2400.0, 500.0, 7, N0)


@pytest.mark.parametrize("bad", [-1, 16, 7.5, "7", None])
def test_bad_trim_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.pick(500.0, 2400.0, bad, N0)


def test_prediction_is_exact_for_a_linear_die():
    w0, w15 = widths(0.9, 140.0, 3)
    predicted = trim.predict(w0, w15, 3, 11, N0)
    expected = widths(0.9, 140.0, 11)
    assert predicted[0] == pytest.approx(expected[0], rel=1e-9)
    assert predicted[15] == pytest.approx(expected[1], rel=1e-9)
    assert not math.isnan(predicted[0])
