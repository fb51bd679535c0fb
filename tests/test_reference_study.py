"""Reference loop study tests: figure picks, deck parsing and a reduced run"""

import math

import pytest

from jerlin import kit
from jerlin.benches import resistor
from jerlin.study import figures, loop, reference
from jerlin.study.figures import FigureError
from jerlin.study.loop import Corner, LoopError


def test_spread_in_both_orders():
    assert figures.spread({"ss": 0.2, "ff": 0.5}) == (2.5, "ff", "ss")
    assert figures.spread({"ff": 0.5, "ss": 0.2}) == (2.5, "ff", "ss")
    assert figures.spread({"tt": 0.3, "ss": 0.2, "ff": 0.5})[0] == pytest.approx(2.5)


def test_worst_in_both_orders():
    assert figures.worst({"ss": 3.1, "ff": 2.6}) == (2.6, "ff")
    assert figures.worst({"ff": 2.6, "ss": 3.1}) == (2.6, "ff")
    assert figures.worst({"ss": 3.1, "ff": 2.6}, least=False) == (3.1, "ss")
    assert figures.worst({"ff": 2.6, "ss": 3.1}, least=False) == (3.1, "ss")


@pytest.mark.parametrize("values", [{}, {"ss": 0.0}, {"ss": -0.1}, {"ss": math.nan}, {"ss": "0.2"}])
def test_spread_refuses_bad_ratios(values):
    with pytest.raises(FigureError):
        figures.spread(values)


def test_code_pick_matches_hand_on_a_geometric_series():
    # Hand: ratio = 0.2 x 1.03^code, so the target 0.3 needs ln(1.5) / ln(1.03) = 13.717 codes
    curve = [0.2 * 1.03 ** code for code in range(32)]
    assert figures.fractional_code(curve, 0.3) == pytest.approx(math.log(1.5) / math.log(1.03), abs=1e-9)

    # Past either end the end steps carry on: code 31.2 and code -0.5
    assert figures.fractional_code(curve, 0.2 * 1.03 ** 31.2) == pytest.approx(31.2, abs=1e-9)
    assert figures.fractional_code(curve, 0.2 * 1.03 ** -0.5) == pytest.approx(-0.5, abs=1e-9)


def test_code_pick_refuses_a_falling_curve_and_a_bad_target():
    with pytest.raises(FigureError, match="falls or stays"):
        figures.fractional_code([0.2, 0.21, 0.21, 0.22], 0.215)
    with pytest.raises(FigureError, match="not a positive ratio"):
        figures.fractional_code([0.2, 0.3], 0.0)
    with pytest.raises(FigureError, match="two codes"):
        figures.fractional_code([0.2], 0.2)


def test_target_sits_between_the_corners_with_a_code_to_spare():
    low = [0.2 * 1.03 ** code for code in range(32)]
    high = [0.4 * 1.03 ** code for code in range(32)]
    for curves in ({"ss": low, "ff": high}, {"ff": high, "ss": low}):
        target, room = figures.target_ratio(curves)
        assert target == pytest.approx(math.sqrt(0.4 * 1.03 * 0.2 * 1.03 ** 30))
        assert room == pytest.approx(0.2 * 1.03 ** 30 / (0.4 * 1.03))
    assert figures.target_ratio({"ss": low, "ff": [0.8 * 1.03 ** code for code in range(32)]})[1] < 1


def test_needed_range_matches_hand_and_refuses_a_large_sigma():
    assert figures.needed_range(2.46, 0.012) == pytest.approx(2.46 * 1.036 / 0.964)
    assert figures.needed_range(1.0, 0.0) == 1.0
    with pytest.raises(FigureError, match="below a third"):
        figures.needed_range(2.0, 1 / 3)
    with pytest.raises(FigureError, match="1 or more"):
        figures.needed_range(0.99, 0.01)


def test_sigma_matches_hand():
    assert figures.sigma_pct([0.99, 1.01]) == pytest.approx(100 * math.sqrt(2 * 0.01 ** 2) / 1.0)
    with pytest.raises(FigureError, match="no sigma"):
        figures.sigma_pct([1.0])
    with pytest.raises(FigureError, match="not a finite"):
        figures.sigma_pct([1.0, math.inf])


def test_tcc_matches_hand_and_refuses_bad_ratios():
    # Hand: a ratio rising e^(0.03 T) has a TCC of 3 %/K
    assert loop.tcc_pct_per_k(math.exp(-0.03), 1.0, math.exp(0.03)) == pytest.approx(3.0)
    assert loop.tcc_pct_per_k(math.exp(0.03), 1.0, math.exp(-0.03)) == pytest.approx(-3.0)
    with pytest.raises(LoopError, match="not a positive"):
        loop.tcc_pct_per_k(0.0, 1.0, 1.1)


def test_narrow_term_comes_from_the_kit_and_a_bad_library_fails(tmp_path, monkeypatch):
    assert loop.narrow_value("ss") == pytest.approx(1.329)
    assert loop.narrow_value("ff") == pytest.approx(0.6105)
    with pytest.raises(LoopError, match="no sg13g2_lv_nmos_dphibw for mos_xx"):
        loop.narrow_value("xx")
    with pytest.raises(kit.KitError, match="nokit"):
        loop.narrow_value("ss", kit_name="nokit")
    header = Corner("ss_wtyp", "ss", narrow="tt").header()
    assert header[-1] == f".param {loop.NARROW_PARAMETER} = 0.9749"


def test_deck_switches_mismatch_by_group():
    scheme = reference.SCHEMES["plan"]
    deck = loop.loop_deck(scheme, Corner("tt", "tt"), codes=(15,), mismatch=("m1",), seed=3)
    lines = deck.splitlines()
    assert any(line.startswith(".lib") and line.endswith("mos_tt_mismatch") for line in lines)
    assert ".option seed=3" in lines
    m1 = [line for line in lines if line.startswith("Xm1_")]
    others = [line for line in lines if line.startswith("X") and not line.startswith("Xm1_")
              and line.split()[-1] not in ("divider_reference", "switched_thermometer", "mirror_output")]
    assert m1 and all("mm_ok=0" not in line for line in m1)
    assert others and all(line.endswith("mm_ok=0") for line in others)
    with pytest.raises(LoopError, match="unknown mismatch groups"):
        loop.loop_deck(scheme, Corner("tt", "tt"), mismatch=("m9",))


def _log(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def _point(tag, iref=4e-7, isense=1.6e-7, vgs1=0.45):
    return {f"isense_{tag}": isense, f"iref_{tag}": iref, f"vgs1_{tag}": vgs1, f"vd_{tag}": 0.25,
            f"ratio_{tag}": isense / iref}


def test_parse_reads_points_and_names_the_deck_on_a_bad_value():
    scheme = reference.SCHEMES["plan"]
    corner = Corner("tt", "tt")
    values = {**_point("c15"), **_point("t1")}
    run = loop.parse(_log(values), scheme, corner, (15,), (27.0, 26.0), "deck.sp")
    assert run.codes[15]["ratio"] == pytest.approx(0.4)
    assert run.temps[26.0]["iref"] == pytest.approx(4e-7)
    garbled = _log(values).replace("ratio_t1 = 0.4", "ratio_t1 = 0.4x")
    with pytest.raises(LoopError, match="deck.sp"):
        loop.parse(garbled, scheme, corner, (15,), (27.0, 26.0), "deck.sp")
    with pytest.raises(LoopError, match="deck.sp"):
        loop.parse(_log(_point("c15")), scheme, corner, (15,), (27.0, 26.0), "deck.sp")


def test_parse_finds_a_loop_at_zero_current():
    scheme = reference.SCHEMES["plan"]
    with pytest.raises(LoopError, match="the .nodeset did not start it"):
        loop.parse(_log(_point("c15", iref=1e-9)), scheme, Corner("tt", "tt"), (15,), (27.0,), "deck.sp")


def test_summary_fails_on_a_missing_corner():
    found = {"tt": {"curve": [0.2 * 1.03 ** code for code in range(32)], "tcc_pct_per_k": 3.0}}
    with pytest.raises(LoopError, match="corners ss have no run"):
        reference.summarise(found, ["tt", "ss"])


def test_failing_deck_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "run", lambda *arguments, **options: (_ for _ in ()).throw(
        loop.SpiceError("ngspice exit 1")))
    with pytest.raises(LoopError, match="plan_tt: ngspice exit 1"):
        loop.run_loop(reference.SCHEMES["plan"], Corner("tt", "tt"), tmp_path, codes=(15,))


def test_reduced_run_matches_the_hand_reference_current(tmp_path):
    # One scheme at tt and ss: Iref = VGS1 / R with R the divider's bars by hand
    scheme = reference.SCHEMES["plan"]
    print("reference: reduced run of the plan's scheme at tt and ss", flush=True)
    result = reference.study_scheme(scheme, reference.REDUCED, (), 2, tmp_path)
    resistance = scheme.divider.units * resistor.bar_resistance(scheme.divider.unit)
    for name, found in result["corners"].items():
        print(f"reference: {name} VGS1 {found['vgs1_mv']:.1f} mV, Iref {found['iref_na']:.1f} nA, "
              f"ratio {found['curve'][15]:.4f}, TCC {found['tcc_pct_per_k']:.3f} %/K", flush=True)
        assert found["iref_na"] == pytest.approx(found["vgs1_mv"] * 1e-3 / resistance * 1e9, rel=0.02)
        assert 350 < found["vgs1_mv"] < 650
        assert 0.5 < found["tcc_pct_per_k"] < 5
        assert all(low < high for low, high in zip(found["curve"], found["curve"][1:]))
    summary = reference.summarise(result["corners"], ["tt", "ss"])
    assert summary["spread"] > 1


def test_record_keeps_entries_and_refuses_unknown_names(tmp_path):
    path = tmp_path / "out" / "found.json"
    reference.record(["a"], {"a": 1, "b": 2}, "things", 1, path, lambda name: {"summary": {"name": name}}, "test")
    found = reference.record(["b"], {"a": 1, "b": 2}, "things", 1, path, lambda name: {"summary": {"name": name}},
                             "test")
    assert sorted(found) == ["a", "b"] and found["b"]["summary"] == {"name": "b"} and "commit" in found["a"]
    with pytest.raises(LoopError, match="unknown things c"):
        reference.record(["c"], {"a": 1}, "things", 1, path, lambda name: {}, "test")
    with pytest.raises(LoopError, match="workers must be 1 or more"):
        reference.record(["a"], {"a": 1}, "things", 0, path, lambda name: {}, "test")
