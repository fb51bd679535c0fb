"""Switched-width array tests"""

import dataclasses
import hashlib
import math

import klayout.db as db
import pytest

from jerlin import cells, kit
from jerlin.devices import DeviceError, DeviceSpec
from jerlin.layout.draw import LayoutError, write_gds
from jerlin.layout.grid import pack_lanes, row_nets
from jerlin.benches import width_density
from jerlin.layout.switched import (SwitchedSpec, base_widths, draw_switched, geometric_widths, split_width,
                                     strength, width_for)
from jerlin.schematic import switched_netlist

NMOS = DeviceSpec("sg13_lv_nmos", 1.0, 5.0)
SMALL = SwitchedSpec("small", NMOS, segments=(("base", 3), ("t0", 1), ("t1", 2)), rows=3, pattern="aas",
                     switch_kind="sg13_hv_nmos", switch_length=7.5)
THERMOMETER = SwitchedSpec("ladder", NMOS, segments=(("base", (2.0,)), ("t1", (1.0,)), ("t2", (1.2,))), rows=3,
                           pattern="sa", switch_kind="sg13_hv_nmos", switch_length=7.5, thermometer=True)


def _with(spec, **changes):
    return dataclasses.replace(spec, **changes)


BAD_SPECS = [
    ("width off the 5 nm grid", _with(THERMOMETER, segments=(("base", (2.0,)), ("t1", (1.0025,)), ("t2", (1.2,)))),
     LayoutError, "off the 0.005 um grid"),
    ("width off Magic's grid", _with(THERMOMETER, segments=(("base", (2.0,)), ("t1", (1.005,)), ("t2", (1.2,)))),
     LayoutError, "Magic's generator"),
    ("series not increasing", _with(THERMOMETER, segments=(("base", (2.0,)), ("t1", (1.2,)), ("t2", (1.2,)))),
     LayoutError, "must increase"),
    ("series falling", _with(THERMOMETER, segments=(("base", (2.0,)), ("t1", (1.3,)), ("t2", (1.2,)))),
     LayoutError, "must increase"),
    ("thin switch just past a fifth", _with(SMALL, switch_kind="sg13_lv_nmos", switch_ratio=0.201), LayoutError,
     "thin-oxide switch may have at most 0.2"),
    ("thick switch just past twice", _with(SMALL, switch_ratio=2.01), LayoutError,
     "thick-oxide switch may have at most 2"),
    ("switch ratio zero", _with(SMALL, switch_ratio=0.0), LayoutError, "above 0"),
    ("thin series switch of fixed width", _with(SMALL, switch_kind="sg13_lv_nmos", switch_width=0.3), LayoutError,
     "sized by its ratio"),
    ("steering without a fixed width", _with(THERMOMETER, steering=True), LayoutError, "fixed switch_width"),
    ("steering name clash", _with(THERMOMETER, steering=True, switch_kind="sg13_lv_nmos", switch_length=0.13,
                                  switch_width=0.15, segments=(("base", (2.0,)), ("t1", (1.0,)), ("t1b", (1.2,)))),
     LayoutError, "complement of another"),
    ("switch ratio not a number", _with(SMALL, switch_ratio=math.nan), LayoutError, "not a number"),
    ("switch too narrow", _with(SMALL, switch_length=6.0), LayoutError, "switch of segment t0"),
    ("thick switch too short", _with(SMALL, switch_length=0.4), DeviceError, "L from 0.45 to 10 um"),
    ("thick switch too long", _with(SMALL, switch_length=10.01), DeviceError, "L from 0.45 to 10 um"),
    ("switch stack of none", _with(SMALL, switch_stack=0), DeviceError, "stack must be"),
    ("PMOS switch", _with(SMALL, switch_kind="sg13_lv_pmos"), LayoutError, "must be an NMOS"),
    ("unknown switch", _with(SMALL, switch_kind="nokit_nmos"), LayoutError, "must be an NMOS"),
    ("PMOS sense", _with(SMALL, unit=DeviceSpec("sg13_lv_pmos", 1.0, 5.0)), LayoutError, "sg13_lv_nmos sense devices"),
    ("thick-oxide sense", _with(SMALL, unit=DeviceSpec("sg13_hv_nmos", 1.0, 5.0)), LayoutError,
     "thin-oxide sg13_lv_nmos sense devices only"),
    ("sense width zero", _with(THERMOMETER, segments=(("base", (2.0,)), ("t1", (0,)), ("t2", (1.2,)))),
     LayoutError, r"segment t1: sense width 0 um is refused: W = 0 um is outside the valid range"),
    ("sense width negative", _with(THERMOMETER, segments=(("base", (2.0,)), ("t1", (-1.0,)), ("t2", (1.2,)))),
     LayoutError, r"segment t1: sense width -1 um is refused"),
    ("sense width just below the least", _with(THERMOMETER, segments=(("base", (2.0,)), ("t1", (0.14,)),
                                                                         ("t2", (1.2,)))),
     LayoutError, r"segment t1: sense width 0.14 um is refused: .*W from 0.15 to 10 um"),
    ("segments short", _with(SMALL, segments=(("base", 2), ("t0", 1), ("t1", 2))), LayoutError, "holds 3 x 2"),
    ("no base", _with(SMALL, segments=(("low", 3), ("t0", 1), ("t1", 2))), LayoutError, "no segment named base"),
    ("units and widths mixed", _with(SMALL, segments=(("base", 3), ("t0", (1.0,)), ("t1", 2))), LayoutError,
     "not a mix"),
    ("reserved name", _with(SMALL, segments=(("base", 3), ("en", 1), ("t1", 2))), LayoutError, "not one of"),
    ("empty widths", _with(THERMOMETER, segments=(("base", (2.0,)), ("t1", ()), ("t2", (1.2,)))), LayoutError,
     "list of widths"),
    ("bad pattern", _with(SMALL, pattern="aax"), LayoutError, "pattern"),
    ("no switch column", _with(SMALL, pattern="aa"), LayoutError, "pattern"),
    ("too few switch places", _with(SMALL, rows=2, pattern="aaas"), LayoutError, "switch places"),
]


@pytest.mark.parametrize("case, spec, error, words", BAD_SPECS, ids=[case[0] for case in BAD_SPECS])
def test_bad_spec_is_refused_and_nothing_written(refused_unbuilt, case, spec, error, words):
    refused_unbuilt(spec, error, words)


def test_geometric_widths_step_by_three_percent():
    widths = geometric_widths(1.28, 0.03, 31)
    assert len(widths) == 31 and widths[0] == 1.28
    assert all(kit.on_grid(width, 0.01) for width in widths)

    # Each cumulative width is the base times 1.03 to the code, within half a grid step a segment
    base = 1.28 / 0.03
    for code in range(1, 32):
        assert base + sum(widths[:code]) == pytest.approx(base * 1.03 ** code, abs=0.005 * code)


def test_split_width_keeps_the_total():
    assert split_width(42.67, 13) == (3.29,) * 3 + (3.28,) * 10
    assert sum(split_width(42.67, 13)) == pytest.approx(42.67)


def test_each_switch_holds_its_ratio():
    spec = cells.SWITCHED_THERMOMETER
    for name in spec.names:
        switch = sum(device.width for segment, device in spec.switch_parts() if segment == name)
        ratio = (switch / spec.switch_length) / (spec.segment_width(name) / spec.unit.length)
        assert 0.19 <= ratio <= 0.2, name


def test_thermometer_switches_sit_in_their_segments_rows():
    spec = cells.SWITCHED_THERMOMETER
    places = spec.places()
    for name in spec.names[1:]:
        rows = {row for (row, _), place in places.items() if f"m_{name}" in (place.drain, place.source)}
        assert len(rows) == 1, name
    assert len(spec.grid().local_nets()) == 31


def test_local_nets_share_a_track():
    grid = cells.SWITCHED_THERMOMETER.grid()
    strips, _ = row_nets(grid)
    row = next(tracks for tracks in strips if sum(net.startswith("m_t") for net in tracks) == 2)
    first, second = (level for net, level in row.items() if net.startswith("m_t"))
    assert first == second


def test_lanes_pack_spans_that_clear():
    assert pack_lanes({"a": (0, 10), "b": (20, 30), "c": (5, 25)}, 5) == {"a": 0, "b": 0, "c": 1}
    assert pack_lanes({"a": (0, 10), "b": (14, 30)}, 5) == {"a": 0, "b": 1}
    assert pack_lanes({"b": (14, 30), "a": (0, 10)}, 5) == {"b": 0, "a": 1}


def test_netlist_has_every_device_and_no_multiplier():
    text = switched_netlist(SMALL)
    assert ".subckt small d g s en t0 t1 b" in text
    assert text.count(" m_base g s b sg13_lv_nmos") == 3
    assert text.count(" m_t1 g s b sg13_lv_nmos") == 2
    assert text.count(" d en m_base b sg13_hv_nmos") == 1
    assert text.count(" d t0 m_t0 b sg13_hv_nmos w=0.3u l=7.5u") == 1
    assert " m=" not in text

    # Count the grid's devices against the netlist's
    grid = SMALL.grid()
    drawn = sum(1 for row in range(grid.rows + 2) for column in range(grid.columns + 2)
                if grid.unit_at(row, column) is not None)
    assert text.count("\nX") == drawn


def test_switched_array_has_ports_and_thick_oxide(tmp_path, device_cache):
    print("drawing the small switched array", flush=True)
    layout = draw_switched(SMALL, device_cache)
    top = layout.cell("small")
    labels = set()
    for name in ("Metal1.text", "Metal2.text"):
        layer = layout.find_layer(db.LayerInfo(*kit.LAYERS[name]))
        labels |= {shape.text.string for shape in top.shapes(layer).each() if shape.is_text()}
    assert labels == set(SMALL.ports)

    # Find one merged run of thick oxide over the switch column
    layer = layout.find_layer(db.LayerInfo(*kit.LAYERS["ThickGateOx"]))
    thick = db.Region(top.begin_shapes_rec(layer)).merged()
    assert thick.count() == 1


def test_repeated_build_gives_identical_bytes(tmp_path):
    print("building the thermometer test array twice from empty caches", flush=True)
    first = write_gds(draw_switched(THERMOMETER, tmp_path / "cache_first"), tmp_path / "first.gds")
    second = write_gds(draw_switched(THERMOMETER, tmp_path / "cache_second"), tmp_path / "second.gds")
    assert hashlib.sha256(first.read_bytes()).digest() == hashlib.sha256(second.read_bytes()).digest()


def test_density_series_steps_by_three_percent_in_strength():
    density = cells.THERMOMETER_DENSITY
    widths = cells.THERMOMETER_WIDTHS
    base = sum(strength(width, density) for width in base_widths(1.27, 0.03, 13, density))
    total = base
    for width in widths:
        step = strength(width, density) / total
        assert step == pytest.approx(0.03, abs=0.0006), width
        total += strength(width, density)


def test_width_for_inverts_strength():
    density = ((1.0, 20.0), (3.0, 30.0))
    assert strength(2.0, density) == pytest.approx(50.0)
    assert width_for(50.0, density) == 2.0
    with pytest.raises(LayoutError, match="outside the density table"):
        strength(3.5, density)
    with pytest.raises(LayoutError, match="outside the density table"):
        width_for(95.0, density)


def test_density_table_matches_its_generator(tmp_path):
    # Re-run three points of the table that sizes the thermometer
    widths = (1.0, 2.0, 3.0)
    print("width_density: three points of the thermometer's table", flush=True)
    unit = cells.SWITCHED_THERMOMETER.unit
    _, densities = width_density.measure(unit.length, widths, "tt", 27, tmp_path, unit.stack)
    table = dict(cells.THERMOMETER_DENSITY)
    for width, density in zip(widths, densities):
        assert density == pytest.approx(table[width], rel=0.002), width


def test_thick_switch_up_to_twice_its_segment_is_drawn():
    spec = _with(SMALL, switch_ratio=2.0, switch_length=0.75)
    assert spec.check() is spec
    first = next(device for name, device in spec.switch_parts() if name == "t0")
    assert first.width / first.length == pytest.approx(2.0 * 1.0 / 5.0, rel=0.02)


STEERED = _with(THERMOMETER, steering=True, switch_kind="sg13_lv_nmos", switch_length=0.13, switch_width=0.15,
                pattern="sas", rows=3)


def test_steering_pairs_in_netlist_and_ports():
    spec = STEERED.check()
    assert spec.ports == ["d", "g", "s", "en", "t1", "t2", "t1b", "t2b", "dump", "b"]
    text = switched_netlist(spec)
    assert text.count(" dump t1b m_t1 b sg13_lv_nmos w=0.15u l=0.13u") == 1
    assert text.count(" d t1 m_t1 b sg13_lv_nmos w=0.15u l=0.13u") == 1
    assert " dump en " not in text
    assert " m=" not in text
