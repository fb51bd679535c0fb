"""Unit-device array and device layer tests"""

import hashlib
import math
import tomllib

import klayout.db as db
import pytest

from jerlin import cells, devices, kit
from jerlin.layout.array import ArraySpec, assign, draw_array
from jerlin.layout.draw import Canvas, LayoutError, Rules, write_gds
from jerlin.layout.grid import UnitPlan, longest_length
from jerlin.devices import DeviceError, DeviceSpec, draw
from jerlin.schematic import array_netlist, netlist, write_netlist

NMOS = DeviceSpec("sg13_lv_nmos", 1.0, 5.0)
SMALL = ArraySpec("small", NMOS, 2, 3, (("low", 2), ("high", 4)))


def _with(**changes):
    values = dict(name=SMALL.name, unit=SMALL.unit, rows=SMALL.rows, columns=SMALL.columns,
                  segments=SMALL.segments)
    values.update(changes)
    return ArraySpec(**values)


BAD_ARRAYS = [
    ("W below minimum", _with(unit=DeviceSpec("sg13_lv_nmos", 0.145, 5.0)), DeviceError, "W from 0.15 to 10 um"),
    ("L below minimum", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, 0.125)), DeviceError, "L from 0.13 to 10 um"),
    ("W off grid", _with(unit=DeviceSpec("sg13_lv_nmos", 1.002, 5.0)), DeviceError, "off the 0.005 um grid"),
    ("L off grid", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, 5.0025)), DeviceError, "off the 0.005 um grid"),
    ("unknown device", _with(unit=DeviceSpec("nokit_nmos", 1.0, 5.0)), DeviceError, "unknown device"),
    ("zero fingers", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, 5.0, 0)), DeviceError, "fingers"),
    ("zero rows", _with(rows=0), LayoutError, "rows"),
    ("zero columns", _with(columns=0), LayoutError, "columns"),
    ("segments short", _with(segments=(("low", 2), ("high", 3))), LayoutError, "add up to 5 units"),
    ("segments over", _with(segments=(("low", 3), ("high", 4))), LayoutError, "add up to 7 units"),
    ("no segments", _with(segments=()), LayoutError, "empty"),
    ("segment of zero", _with(segments=(("low", 0), ("high", 6))), LayoutError, "whole number of units"),
    ("repeated name", _with(segments=(("low", 2), ("low", 4))), LayoutError, "repeat"),
    ("reserved name", _with(segments=(("g", 2), ("high", 4))), LayoutError, "not one of"),
    ("W not a number", _with(unit=DeviceSpec("sg13_lv_nmos", math.nan, 5.0)), DeviceError, "not a finite number"),
    ("L not a number", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, math.nan)), DeviceError, "not a finite number"),
    ("W infinite", _with(unit=DeviceSpec("sg13_lv_nmos", math.inf, 5.0)), DeviceError, "not a finite number"),
    ("L infinite", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, math.inf)), DeviceError, "not a finite number"),
    ("W off Magic grid", _with(unit=DeviceSpec("sg13_lv_nmos", 0.155, 5.0)), DeviceError, "Magic's generator"),
    ("L off Magic grid", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, 0.135)), DeviceError, "Magic's generator"),
    ("narrow and long", _with(unit=DeviceSpec("sg13_lv_nmos", 0.24, 0.3)), DeviceError, "M1.b"),
    ("PMOS narrow and long", _with(unit=DeviceSpec("sg13_lv_pmos", 0.24, 0.3)), DeviceError, "M1.b"),
    ("narrow below the short contact", _with(unit=DeviceSpec("sg13_lv_nmos", 0.16, 0.39)), DeviceError,
     "at most 0.29 um or at least 0.4 um"),
    ("PMOS narrow below the short contact", _with(unit=DeviceSpec("sg13_lv_pmos", 0.15, 0.39)), DeviceError,
     "M1.b"),
    ("thick oxide below its least L", _with(unit=DeviceSpec("sg13_hv_nmos", 0.3, 0.44)), DeviceError,
     "valid range of the kit's sg13_hv_nmos model, L from 0.45 to 10 um"),
    ("L past the range", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, 10.01)), DeviceError,
     "L from 0.13 to 10 um a finger; draw a longer device as a series stack"),
    ("stack of none", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, 5.0, stack=0)), DeviceError, "stack must be"),
    ("stack not whole", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, 5.0, stack=1.5)), DeviceError, "stack must be"),
    ("stack of fingers", _with(unit=DeviceSpec("sg13_lv_nmos", 1.0, 5.0, fingers=2, stack=2)), DeviceError,
     "one finger a device"),
]


@pytest.mark.parametrize("case, spec, error, words", BAD_ARRAYS, ids=[case[0] for case in BAD_ARRAYS])
def test_bad_array_is_refused_and_nothing_written(refused_unbuilt, case, spec, error, words):
    refused_unbuilt(spec, error, words)


def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        draw(NMOS, tmp_path, kit_name="nokit")
    assert not any(tmp_path.iterdir())


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(kit.KitError, match="not installed"):
        draw(NMOS, tmp_path / "cache")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeviceError, match="magic is not on PATH"):
        draw(NMOS, tmp_path / "cache")
    assert not any((tmp_path / "cache").glob("*.gds"))


def test_smallest_segment_sits_at_the_centre():
    owner = assign(ArraySpec("grid", NMOS, 3, 3, (("big", 8), ("one", 1))))
    assert owner[(1, 1)] == "one"
    assert sum(1 for name in owner.values() if name == "big") == 8


def test_netlist_has_one_instance_a_unit_and_no_multiplier():
    text = array_netlist(SMALL)
    assert ".subckt small d_low d_high g s b" in text
    assert text.count(" d_low g s b sg13_lv_nmos") == 2
    assert text.count(" d_high g s b sg13_lv_nmos") == 4
    assert text.count(" s s s b sg13_lv_nmos") == SMALL.dummies == 2 * 5 + 2 * 2
    assert " m=" not in text


def test_pmos_netlist_has_a_substrate_port():
    spec = cells.PMOS_SMALL
    assert spec.ports == ["d_ref", "d_out", "g", "s", "b", "sub"]
    assert "w=2u l=2u ng=2" in array_netlist(spec)


def test_repeated_build_gives_identical_bytes(tmp_path):
    # Each build draws its device with Magic into a cache of its own
    print("building the small array twice from empty caches")
    first = write_gds(draw_array(SMALL, tmp_path / "cache_first"), tmp_path / "first.gds")
    second = write_gds(draw_array(SMALL, tmp_path / "cache_second"), tmp_path / "second.gds")
    assert hashlib.sha256(first.read_bytes()).digest() == hashlib.sha256(second.read_bytes()).digest()


def test_array_has_every_unit_and_labelled_ports(tmp_path, device_cache):
    layout = draw_array(SMALL, device_cache)
    top = layout.cell("small")
    assert sum(1 for _ in top.each_inst()) == (SMALL.rows + 2) * (SMALL.columns + 2)

    # Find each port's label on a metal pin layer of the top cell
    labels = set()
    for name in ("Metal1.pin", "Metal2.pin"):
        layer = layout.layer(*kit.LAYERS[name])
        labels |= {shape.text.string for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert labels == set(SMALL.ports)


# Sizes just inside and just past each limit of the generator
LIMIT_CASES = [
    ("least W", DeviceSpec("sg13_lv_nmos", 0.15, 0.13), None),
    ("W below least", DeviceSpec("sg13_lv_nmos", 0.145, 0.13), "W from 0.15 to 10 um"),
    ("least L", DeviceSpec("sg13_lv_nmos", 1.0, 0.13), None),
    ("L below least", DeviceSpec("sg13_lv_nmos", 1.0, 0.125), "L from 0.13 to 10 um"),
    ("longest L in range", DeviceSpec("sg13_lv_nmos", 0.25, 10.0), None),
    ("L just past the range", DeviceSpec("sg13_lv_nmos", 0.25, 10.01), "L from 0.13 to 10 um"),
    ("PMOS L just past the range", DeviceSpec("sg13_lv_pmos", 0.25, 10.01), "L from 0.13 to 10 um"),
    ("widest W in range", DeviceSpec("sg13_lv_nmos", 10.0, 0.5), None),
    ("W just past the range", DeviceSpec("sg13_lv_nmos", 10.01, 0.5), "W from 0.15 to 10 um"),
    ("least thick L", DeviceSpec("sg13_hv_nmos", 0.3, 0.45), None),
    ("thick L just below the range", DeviceSpec("sg13_hv_nmos", 0.3, 0.44), "L from 0.45 to 10 um"),
    ("thick W just below the range", DeviceSpec("sg13_hv_nmos", 0.29, 0.45), "W from 0.3 to 10 um"),
    ("thick L just past the range", DeviceSpec("sg13_hv_nmos", 0.3, 10.01), "L from 0.45 to 10 um"),
    ("W on Magic grid", DeviceSpec("sg13_lv_nmos", 0.16, 0.14), None),
    ("W off Magic grid", DeviceSpec("sg13_lv_nmos", 0.165, 0.14), "Magic's generator"),
    ("L off Magic grid", DeviceSpec("sg13_lv_nmos", 0.16, 0.145), "Magic's generator"),
    ("narrow at longest L", DeviceSpec("sg13_lv_nmos", 0.24, 0.29), None),
    ("PMOS narrow at longest L", DeviceSpec("sg13_lv_pmos", 0.24, 0.29), None),
    ("narrow past longest L", DeviceSpec("sg13_lv_nmos", 0.24, 0.3), "M1.b"),
    ("PMOS narrow past longest L", DeviceSpec("sg13_lv_pmos", 0.24, 0.3), "M1.b"),
    ("least W at longest L", DeviceSpec("sg13_lv_nmos", 0.15, 0.29), None),
    ("least W past longest L", DeviceSpec("sg13_lv_nmos", 0.15, 0.3), "M1.b"),
    ("least wide W past longest L", DeviceSpec("sg13_lv_nmos", 0.25, 0.3), None),
    ("PMOS least wide W past longest L", DeviceSpec("sg13_lv_pmos", 0.25, 0.3), None),
    ("least W below shortest long L", DeviceSpec("sg13_lv_nmos", 0.15, 0.39), "M1.b"),
    ("PMOS least W below shortest long L", DeviceSpec("sg13_lv_pmos", 0.15, 0.39), "M1.b"),
    ("narrow below shortest long L", DeviceSpec("sg13_lv_nmos", 0.24, 0.39), "M1.b"),
    ("least W at shortest long L", DeviceSpec("sg13_lv_nmos", 0.15, 0.4), None),
    ("PMOS least W at shortest long L", DeviceSpec("sg13_lv_pmos", 0.15, 0.4), None),
    ("narrow at shortest long L", DeviceSpec("sg13_lv_pmos", 0.24, 0.4), None),
    ("least W at the model's longest L", DeviceSpec("sg13_lv_nmos", 0.15, 10.0), None),
    ("PMOS least W at the model's longest L", DeviceSpec("sg13_lv_pmos", 0.15, 10.0), None),
    ("least W past the model's longest L", DeviceSpec("sg13_lv_nmos", 0.15, 10.01), "L from 0.13 to 10 um"),
    ("stack of three at the longest L", DeviceSpec("sg13_lv_nmos", 0.25, 10.0, stack=3), None),
    ("PMOS stack at longest", DeviceSpec("sg13_lv_pmos", 0.25, 9.07, stack=4), None),
    ("PMOS stack past longest", DeviceSpec("sg13_lv_pmos", 0.25, 9.08, stack=4), "LU.a"),
    ("NMOS stack past longest PMOS stack", DeviceSpec("sg13_lv_nmos", 0.25, 9.08, stack=4), None),
    ("NMOS stack at longest", DeviceSpec("sg13_lv_nmos", 0.25, 9.22, stack=4), None),
    ("NMOS stack past longest", DeviceSpec("sg13_lv_nmos", 0.25, 9.23, stack=4), "LU.b"),
    ("least W PMOS stack at longest", DeviceSpec("sg13_lv_pmos", 0.15, 9.07, stack=4), None),
    ("least W PMOS stack past longest", DeviceSpec("sg13_lv_pmos", 0.15, 9.08, stack=4), "LU.a"),
    ("least W NMOS stack at longest", DeviceSpec("sg13_lv_nmos", 0.15, 9.22, stack=4), None),
    ("least W NMOS stack past longest", DeviceSpec("sg13_lv_nmos", 0.15, 9.23, stack=4), "LU.b"),
    ("PMOS fingers at longest", DeviceSpec("sg13_lv_pmos", 0.25, 9.07, 4), None),
    ("PMOS fingers past longest", DeviceSpec("sg13_lv_pmos", 0.25, 9.08, 4), "LU.a"),
    ("NMOS fingers at longest", DeviceSpec("sg13_lv_nmos", 0.25, 9.22, 4), None),
    ("NMOS fingers past longest", DeviceSpec("sg13_lv_nmos", 0.25, 9.23, 4), "LU.b"),
]


@pytest.mark.parametrize("case, unit, words", LIMIT_CASES, ids=[case[0] for case in LIMIT_CASES])
def test_size_limits_name_their_rule(case, unit, words):
    spec = ArraySpec("edge", unit, 1, 1, (("a", 1),))
    if words is None:
        assert spec.check() is spec
    else:
        with pytest.raises((LayoutError, DeviceError), match=words):
            spec.check()


def test_short_gate_contact_only_where_the_full_one_breaks():
    # Every size drawn before the short contact keeps Magic's full one
    for unit in (DeviceSpec("sg13_lv_nmos", 0.24, 0.29), DeviceSpec("sg13_lv_pmos", 0.15, 0.13),
                 DeviceSpec("sg13_lv_nmos", 0.25, 0.3), DeviceSpec("sg13_lv_pmos", 0.25, 9.07, stack=4)):
        assert "polycov" not in unit.check().generator(), unit
    for unit in (DeviceSpec("sg13_lv_nmos", 0.15, 0.4), DeviceSpec("sg13_lv_pmos", 0.24, 10.0),
                 DeviceSpec("sg13_lv_nmos", 0.15, 9.22, stack=4)):
        assert unit.check().generator().endswith(f" polycov {devices.NARROW_COVERAGE}"), unit


def test_longest_units_follow_the_latch_up_rules():
    # Hand, PMOS: 2 x (LU.a - NW.c - (1.4 - 0.36) / 2) - 0.74 = 2 x (20 - 0.31 - 0.52) - 0.74 = 37.6 um
    assert longest_length(DeviceSpec("sg13_lv_pmos", 0.25, 1.0)) == pytest.approx(37.6)

    # Hand, NMOS: 2 x (LU.b - (1.4 - 0.36) / 2) - 0.74 = 38.96 - 0.74 = 38.22 um
    assert longest_length(DeviceSpec("sg13_lv_nmos", 0.25, 1.0)) == pytest.approx(38.22)

    # Hand, four fingers or four in series: (38.96 - 0.74 - 3 x 0.44) / 4 = 9.225, down to 9.22 on Magic's grid
    assert longest_length(DeviceSpec("sg13_lv_nmos", 0.25, 1.0, 4)) == pytest.approx(9.22)
    assert longest_length(DeviceSpec("sg13_lv_nmos", 0.25, 1.0, stack=4)) == pytest.approx(9.22)


def test_refusal_names_the_longest_length():
    with pytest.raises(LayoutError, match="4 gate.* at most L = 9.07 um"):
        ArraySpec("edge", DeviceSpec("sg13_lv_pmos", 0.25, 10.0, stack=4), 1, 1, (("a", 1),)).check()


def test_refused_netlist_leaves_no_folder(tmp_path):
    spec = _with(rows=0)
    with pytest.raises(LayoutError):
        write_netlist(spec, tmp_path / "netlists" / "small.spice")
    assert not (tmp_path / "netlists").exists()


def test_array_named_after_its_unit_keeps_its_name(tmp_path, device_cache):
    spec = _with(name=NMOS.name)
    path = write_gds(draw_array(spec, device_cache), tmp_path / "clash.gds")
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [NMOS.name]
    assert not any("$" in cell.name for cell in layout.each_cell())


def test_canvas_refuses_boxes_off_the_grid():
    layout = db.Layout()
    canvas = Canvas(layout, layout.create_cell("grid"), Rules.read())
    canvas.box("Metal1", 0, 0, 200, 160)
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        canvas.box("Metal1", 0, 0, 202, 160)


def test_contacts_are_the_kit_size_on_the_grid(device_cache):
    # An odd unit puts the ring and tap contacts on spans that don't divide evenly
    spec = ArraySpec("odd", DeviceSpec("sg13_lv_nmos", 0.37, 0.23, 3), 2, 3, (("a", 1), ("e", 5)))
    layout = draw_array(spec, device_cache)
    size = round(kit.rule("Cnt_a") / layout.dbu)
    contacts = db.Region(layout.cell("odd").begin_shapes_rec(layout.layer(*kit.LAYERS["Cont"])))
    assert contacts.count() > 0
    for polygon in contacts.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (size, size)
        assert all(value % 5 == 0 for value in (box.left, box.bottom))


def test_every_reference_cell_is_signed_off():
    # Only built cells are listed: a cell that fails on purpose would hide a planted fault
    with open("signoff/primitives.toml", "rb") as stream:
        listed = tomllib.load(stream)["library"]["cells"]
    assert sorted(listed) == sorted(cells.reference())


def test_thick_oxide_units_are_drawn_in_array_pair_mirror_and_group():
    thick = [spec for spec in cells.reference().values() if getattr(spec.unit, "kind", None) == "sg13_hv_nmos"]
    kinds = {type(spec).__name__ for spec in thick}
    print(f"thick-oxide sweep cells: {', '.join(spec.name for spec in thick)}")
    assert kinds == {"ArraySpec", "PairSpec", "MirrorSpec", "GroupSpec"}
    for spec in thick:
        spec.check()
        lines = [line for line in netlist(spec).splitlines() if line.startswith("X")]
        assert lines and all(" sg13_hv_nmos " in line for line in lines)


def test_stack_of_one_is_the_plain_unit():
    plain = DeviceSpec("sg13_lv_nmos", 1.0, 5.0)
    single = DeviceSpec("sg13_lv_nmos", 1.0, 5.0, stack=1)
    assert single == plain and single.name == plain.name
    assert array_netlist(_with(unit=single)) == array_netlist(_with(unit=plain))


def test_stack_has_the_same_series_devices_in_schematic_and_layout(device_cache):
    unit = DeviceSpec("sg13_lv_nmos", 1.0, 2.0, stack=3)
    spec = ArraySpec("stacked", unit, 1, 2, (("a", 1), ("e", 1)))
    places = (spec.rows + 2) * (spec.columns + 2)

    # Count the schematic's instances and follow one unit's chain from drain to source
    lines = [line.split() for line in array_netlist(spec).splitlines() if line.startswith("X")]
    assert len(lines) == 3 * places
    chain = [line for line in lines if line[0].startswith("XM1S")]
    assert [line[1] for line in chain] == ["d_a", "x_m1_1", "x_m1_2"]
    assert [line[3] for line in chain] == ["x_m1_1", "x_m1_2", "s"]

    # Count the gates that cross Activ in the layout
    print("drawing a stack of three in a 1 x 2 array")
    layout = draw_array(spec, device_cache)
    top = layout.cell("stacked")
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["GatPoly"])))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"])))
    gates = (poly & activ).merged()
    assert gates.count() == 3 * places


def test_dummy_tie_of_a_short_stack_clears_its_inner_strip(device_cache):
    # At L = 0.13 um the second gate strip reaches over the source strip, and the tie once touched the inner strip
    print("drawing a stack of two at W = 1 um and L = 0.13 um", flush=True)
    layout = db.Layout()
    layout.dbu = 0.001
    unit = DeviceSpec("sg13_lv_nmos", 1.0, 0.13, stack=2)
    _, terminals = devices.load(layout, unit, device_cache)
    plan = UnitPlan(terminals, Rules.read())
    inner = next(strip.metal1 for strip in plan.strips if strip.role == "x")
    space = round(kit.rule("M1_b") * 1000)
    for box in plan.dummy_tie():
        assert not box.touches(inner)
        assert box.left - inner.right >= space or inner.left - box.right >= space or box.bottom >= inner.top + space


def test_every_built_device_lies_inside_its_model_range():
    for spec in cells.reference().values():
        for unit in {getattr(spec, "unit")} | set(_units(spec)):
            if not isinstance(unit, DeviceSpec):
                continue
            (low_length, high_length), (low_width, high_width) = devices.valid_range(unit.kind)
            assert low_length <= unit.length <= high_length, (spec.name, unit)
            assert low_width <= unit.width <= high_width, (spec.name, unit)


def _units(spec):
    grid = getattr(spec, "grid", None)
    return grid().units() if grid else []
