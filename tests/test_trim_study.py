"""Trim study and steered sensing cell tests"""

import math

import pytest

from jerlin import cells
from jerlin.benches import switched as switched_bench
from jerlin.study import loop, trim
from jerlin.study.loop import LoopError


def test_code_levels_steer_the_complements():
    scheme = trim.loop_of("steering")
    levels = loop.code_levels(scheme, 2, vdd=1.08)
    assert levels["t1"] == levels["t2"] == 1.08 and levels["t3"] == 0.0
    assert levels["t1b"] == levels["t2b"] == 0.0 and levels["t3b"] == 1.08
    fixed = loop.code_levels(trim.loop_of("level"), 1, vdd=1.32)
    assert fixed["t1"] == trim.FIXED_LEVEL and "t1b" not in fixed


def test_pins_at_either_end_of_the_readout():
    assert loop.pin_volts("low", 1.32) == pytest.approx(0.4)
    assert loop.pin_volts("high", 1.08) == pytest.approx(1.08 - 0.45)
    assert loop.pin_volts("mid", 1.2) == pytest.approx(0.5)
    with pytest.raises(LoopError, match="none of"):
        loop.pin_volts("top", 1.2)


def test_supply_deck_moves_the_ceiling_pin_and_following_gates():
    scheme = trim.loop_of("steering")
    deck = trim.headroom.supply_deck(scheme, loop.Corner("tt", "tt"), 27.0, 15, (1.08, 1.32), pins=("high", "low"))
    assert "alter Visense dc = 0.87" in deck and "alter Viref dc = 0.4" in deck
    assert "alter Ven dc = 1.32" in deck and "alter Vt1 dc = 1.32" in deck and "alter Vt16b dc = 1.32" in deck
    assert "mcd" in deck.lower()


def test_summary_picks_the_worst_in_both_orders():
    for order in (1, -1):
        results = {"supply": dict(list({"ss 85.0 low/high": (0.41, [2e-6, 2e-6]),
                                        "tt 0.0 low/low": (-0.52, [2e-6, 2e-6])}.items())[::order]),
                   "current": dict(list({"ss 31": 3.1e-6, "sf 31": 3.3e-6}.items())[::order]),
                   "leakage": {"ff 85": 0.24}}
        found = trim.summary(results)
        assert found["supply_worst_at"] == "tt 0.0 low/low" and found["supply_worst_pct"] == -0.52
        assert found["current_largest_at"] == "sf 31"


def test_steps_of_the_sensing_cell_match_its_width_series():
    # Hand: step of code 0 to 1 = strength of t1 over the base's 13 devices by the cell's own table
    spec = cells.SENSING_CELL
    base = sum(switched_bench_strength(width) for width in spec.widths("base"))
    first = switched_bench_strength(spec.widths("t1")[0])
    assert 100 * first / base == pytest.approx(100 * cells.SENSING_STEP, abs=0.05)


def switched_bench_strength(width):
    from jerlin.layout.switched import strength
    return strength(width, cells.SENSING_DENSITY)


def test_density_is_refused_when_not_positive(tmp_path):
    with pytest.raises(switched_bench.BenchError, match="not a positive number"):
        switched_bench.measure(cells.SENSING_CELL, tmp_path / "h", tmp_path / "n", tmp_path, 1.2, density_na=0.0)
    with pytest.raises(switched_bench.BenchError, match="not a positive number"):
        switched_bench.measure(cells.SENSING_CELL, tmp_path / "h", tmp_path / "n", tmp_path, 1.2, density_na=math.nan)
