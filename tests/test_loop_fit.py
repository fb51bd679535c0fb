"""Reference loop study, part two: device picks, settling, headroom parsing and a loop point by hand"""

import math

import pytest

from jerlin.study import fit, headroom, loop
from jerlin.study.loop import Corner, LoopError


def test_short_devices_in_both_orders_and_just_past_the_margin():
    assert headroom.short({"m2": -0.001, "m4": 0.05}) == ["m2"]
    assert headroom.short({"m4": 0.05, "m2": -0.001}) == ["m2"]
    assert headroom.short({"m2": -0.02, "m4": -0.03}) == ["m4", "m2"]
    assert headroom.short({"m4": -0.03, "m2": -0.02}) == ["m4", "m2"]
    assert headroom.short({"m2": 0.0}) == []
    with pytest.raises(LoopError, match="not a finite voltage"):
        headroom.short({"m2": math.nan})


def _ringing(decay, cycles=30.0, points=2000):
    times = [index * 40e-6 / points for index in range(points)]
    values = [0.47 + (0.002 * math.exp(-(time - 1e-6) / decay) * math.cos(2 * math.pi * cycles * (time - 1e-6) / 40e-6)
                      if time >= 1e-6 else 0.0) for time in times]
    return times, values


def test_settling_matches_hand_and_finds_ringing():
    # Hand: a deviation decaying as exp(-t / 2 us) falls below 1 % of its peak after 2 us x ln(100) = 9.2 us
    times, values = _ringing(2e-6)
    settled, peak, ripple = headroom.settling(times, values)
    assert peak == pytest.approx(0.002, rel=0.01)
    assert settled == pytest.approx(2e-6 * math.log(100), abs=0.6e-6)
    assert ripple < headroom.SETTLE_SHARE

    # A loop that keeps swinging never settles
    times, values = _ringing(1.0)
    assert headroom.settling(times, values)[0] is None


def test_settling_refuses_bad_runs():
    times, values = _ringing(2e-6)
    with pytest.raises(LoopError, match="too few"):
        headroom.settling(times[:10], values[:10])
    with pytest.raises(LoopError, match="not a finite"):
        headroom.settling(times, values[:-1] + [math.inf])
    with pytest.raises(LoopError, match="stopped"):
        headroom.settling(times, [0.0] * len(times))
    with pytest.raises(LoopError, match="did not move"):
        headroom.settling(times, [0.47] * len(times))


def test_summary_picks_the_least_margin_and_the_worst_supply_in_both_orders():
    for order in (1, -1):
        headroom_points = dict(list({"ss bcs 0.0 0": ({"m2": -0.02, "m4": 0.1}, 1e-6, 0.3),
                                     "ff wcs 85.0 31": ({"m2": 0.05, "m4": -0.04}, 2e-6, 0.9)}.items())[::order])
        results = {"headroom": headroom_points,
                   "supply": dict(list({"tt 27.0": (0.1, [1e-6, 1e-6]), "ss 0.0": (-0.3, [1e-6, 1e-6])}.items())[::order]),
                   "current": dict(list({"ss 31": (None, 3e-6, 0.5), "ff 31": (None, 4e-6, 0.5)}.items())[::order]),
                   "kick": dict(list({"tt": (2e-6, 0.002, 0.0), "ff": (5e-6, 0.002, 0.0)}.items())[::order])}
        found = fit.summary(results)
        assert found["least_margin_at"] == "ff wcs 85.0 31: m4"
        assert found["least_margin_mv"] == pytest.approx(-40)
        assert found["supply_worst_at"] == "ss 0.0"
        assert found["current_largest_at"] == "ff 31"
        assert found["settle_slowest_at"] == "ff"
        assert found["ringing"] == []


def test_watched_devices_name_model_instances():
    found = {device.label: device.path for device in headroom.watched(fit.SECOND)}
    assert found["m1"] == "n.xm1_1s1.nsg13_lv_nmos"
    assert found["iref mirror input"] == "n.xiref.xmi1.nsg13_lv_pmos"
    assert found["sense device"] == "n.xsense.xm1s1.nsg13_lv_nmos"
    assert "replica string mr2" in found and "gain stage" in found


def test_garbled_margin_names_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom.spice, "run", lambda *arguments, **options: "margin_00 = 0.1x\n")
    with pytest.raises(LoopError, match="headroom.sp"):
        headroom.headroom(fit.SECOND, Corner("tt", "tt"), 27.0, 1.2, 15, tmp_path)


def test_loop_point_matches_hand_currents(tmp_path):
    # Hand: Iref = VGS1 / R through the divider, and the supply carries every branch the deck holds
    scheme = fit.SECOND
    print("fit: one headroom point of the second attempt at tt, 27 C, 1.2 V", flush=True)
    margins, idd, ratio = headroom.headroom(scheme, Corner("tt", "tt"), 27.0, 1.2, 15, tmp_path)
    run = loop.run_loop(scheme, Corner("tt", "tt"), tmp_path / "loop", codes=(15,))
    point = run.codes[15]
    resistance = scheme.divider.units * loop.reference_bar(scheme)
    assert point["iref"] == pytest.approx(point["vgs1"] / resistance, rel=0.02)
    assert ratio == pytest.approx(point["ratio"], rel=1e-3)

    # The supply feeds M3, M4, both mirror outputs, the isense input, the gain load and two followers
    assert idd > 3 * point["iref"] + 2 * point["isense"]
    assert set(margins) == {device.label for device in headroom.watched(scheme)}
