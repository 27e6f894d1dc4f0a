from pathlib import Path

import pytest

from delaytrim import dies, trim, waves

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {0: 0.10, 15: 0.06}


def linear(code0, code15):
    step = (code15 - code0) / 15
    return [code0 + step * code for code in range(16)]


def test_limits_come_from_the_locked_rows():
    assert dies.range_limits(ROOT / "signoff/delaytrim.limits.toml") == pytest.approx(LIMITS)


def test_a_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "code0_after_trim"\nmax = 10\n')
    with pytest.raises(waves.MeasureError):
        dies.range_limits(path)


def test_read_widths():
    text = "noise\ntester 1 600.5 3000.25\ntester 0 610 3010\ndies_done = 2\n"
    assert dies.read(text, "tester", range(2), 2) == {0: [610.0, 3010.0], 1: [600.5, 3000.25]}


@pytest.mark.parametrize("text", [
    "tester 0 610 3010\n",
    "tester 0 610 3010\ntester 0 610 3010\ntester 1 600 3000\n",
    "tester 0 610 3010\ntester 1 600\n",
    "tester 0 610 3010\ntester 1 600 nan\n",
    "tester 0 610 3010\ntester 1 600 -3000\n",
    "tester 0 610 3010\ntester x 600 3000\n",
    "tester 0 610 3010\ntester 2 600 3000\n",
])
def test_garbled_widths_fail(text):
    with pytest.raises(waves.MeasureError):
        dies.read(text, "tester", range(2), 2)


def test_pick_follows_the_production_trim():
    tester = {0: [430.0, 2150.0], 1: [300.0, 3000.0]}
    picked = dies.pick(tester, 3)
    assert picked[0] == trim.pick(430.0, 2150.0, 3, trim.N0)[0]
    assert picked[1] is None


def test_judge_counts_each_loss_once():
    picked = {0: 7, 1: 7, 2: 7, 3: None, 4: 7, 5: 7}
    bent = linear(500, 2500)
    bent[8] = bent[7] - 1
    corner = {
        0: linear(500, 2500),
        1: linear(560, 2500),
        2: linear(500, 2340),
        4: bent,
        5: linear(500, 2340),
    }
    corner[5][8] = corner[5][7] - 1
    tally = dies.judge(picked, corner, LIMITS)
    assert (tally.dies, tally.rejected, tally.range_misses, tally.step_misses) == (6, 1, 3, 1)
    assert tally.good == 1
    assert tally.yield_pct == pytest.approx(100 / 6)
    assert tally.least_step_ns == pytest.approx(-1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_errors_whatever_the_order(order):
    widths = [linear(520, 2450), linear(480, 2600)]
    corner = {die: widths[index] for die, index in enumerate(order)}
    tally = dies.judge({0: 5, 1: 5}, corner, LIMITS)
    assert tally.worst_error[0] == pytest.approx(0.04)
    assert tally.worst_error[15] == pytest.approx(0.04)
    assert tally.range_misses == 0


def test_limits_bind_at_their_edge():
    tally = dies.judge({0: 5, 1: 5}, {0: linear(550, 2650), 1: linear(551, 2500)}, LIMITS)
    assert tally.range_misses == 1


def test_a_trimmed_die_without_widths_fails():
    with pytest.raises(waves.MeasureError):
        dies.judge({0: 5}, {}, LIMITS)


def test_trims_text_marks_rejected_dies():
    assert dies.trims_text({1: None, 0: 12}) == "12\n-1\n"
