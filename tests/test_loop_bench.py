import importlib.util
from pathlib import Path

import pytest

from delaytrim import waves

BENCH = Path(__file__).resolve().parent.parent / "benches/loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)


def lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def test_defaults_hold_100uh_and_the_55us_fall():
    deck = loop_bench.loop_deck(2, 0.06, "header.spice", "cells.spice")
    assert lines(deck, ".param inductor=") == [".param inductor=100u"]
    assert lines(deck, "Lmain ") == ["Lmain teg lx {inductor}"]
    assert lines(deck, ".param first_fall=") == [".param first_fall=55u"]
    assert lines(deck, "let first_fall = ") == ["let first_fall = 55u"]
    assert lines(deck, ".param trim_code=") == [".param trim_code=2"]


def test_inductor_and_first_fall_reach_the_deck():
    deck = loop_bench.loop_deck(7, 0.15, "header.spice", "cells.spice", inductor="80u", first_fall="9.5e-05")
    assert lines(deck, ".param inductor=") == [".param inductor=80u"]
    assert lines(deck, ".param first_fall=") == [".param first_fall=95u"]
    assert lines(deck, "let first_fall = ") == ["let first_fall = 95u"]
    assert lines(deck, ".param vteg=") == [".param vteg=0.15"]


@pytest.mark.parametrize("text, value", [("95u", 95e-6), ("9.5e-05", 95e-6), ("55us", 55e-6), ("0.1m", 100e-6)])
def test_times_in_spice_form(text, value):
    assert loop_bench.seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["soon", "", "95x", "u"])
def test_garbled_time_fails(text):
    with pytest.raises(waves.MeasureError):
        loop_bench.seconds(text)
