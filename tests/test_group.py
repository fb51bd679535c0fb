"""Device group tests"""

import dataclasses
import hashlib
import itertools
import math
import re

import klayout.db as db
import pytest

from jerlin import build, cells, devices, kit
from jerlin.devices import DeviceError, DeviceSpec
from jerlin.kit import KitError
from jerlin.layout.draw import LayoutError, write_gds
from jerlin.layout.grid import centroid
from jerlin.layout.group import GroupSpec, Member, draw_group, end_length, pattern
from jerlin.schematic import group_netlist, netlist

NMOS = DeviceSpec("sg13_lv_nmos", 0.5, 1.0)
STACKED = DeviceSpec("sg13_lv_nmos", 0.5, 1.0, stack=3)
SMALL = GroupSpec("small", NMOS, (Member("a", 1, "da", "g", "vss"), Member("e", 2, "de", "g", "vss"),
                                  Member("f", 3, "g", "g", "vss")), 2, 3, "vss")
GRID_STEP = round(kit.GRID * 1000)


def _with(**changes):
    return dataclasses.replace(SMALL, **changes)


def _members(*nets):
    """SMALL's members with the first member's drain, gate and source replaced"""

    first = Member("a", 1, *nets)
    return (first,) + SMALL.members[1:]


BAD_SPECS = [
    ("bad cell name", _with(name="small group"), LayoutError, "plain identifier"),
    ("unit not a device", _with(unit="sg13_lv_nmos"), LayoutError, "must be a DeviceSpec"),
    ("unknown device", _with(unit=DeviceSpec("nokit_nmos", 0.5, 1.0)), DeviceError, "unknown device"),
    ("unit past the range", _with(unit=DeviceSpec("sg13_lv_nmos", 0.5, 10.01)), DeviceError, "L from 0.13 to 10 um"),
    ("unit too long for the taps", _with(unit=DeviceSpec("sg13_lv_nmos", 0.25, 9.23, stack=4)), LayoutError, "LU.b"),
    ("PMOS too long for the taps", _with(unit=DeviceSpec("sg13_lv_pmos", 0.25, 9.08, stack=4)), LayoutError, "LU.a"),
    ("narrow and long", _with(unit=DeviceSpec("sg13_lv_nmos", 0.24, 0.3)), DeviceError, "M1.b"),
    ("zero rows", _with(rows=0), LayoutError, "rows must be a whole number"),
    ("zero columns", _with(columns=0), LayoutError, "columns must be a whole number"),
    ("rows not whole", _with(rows=2.0), LayoutError, "rows must be a whole number"),
    ("one unit past the places", _with(members=SMALL.members + (Member("h", 1, "dh", "g", "vss"),)), LayoutError,
     "add up to 7 units, the group holds 2 x 3 = 6"),
    ("no members", _with(members=()), LayoutError, "members must be a list of one Member or more"),
    ("members not a list", _with(members="a"), LayoutError, "members must be a list of one Member or more"),
    ("member not a Member", _with(members=(("a", 1, "da", "g", "vss"),)), LayoutError, "is not a Member"),
    ("member of no units", _with(members=(Member("a", 0, "da", "g", "vss"),)), LayoutError,
     "units of member a must be a whole number of 1"),
    ("member of a flag", _with(members=(Member("a", True, "da", "g", "vss"),)), LayoutError, "units of member a"),
    ("member of half units", _with(members=(Member("a", 1.5, "da", "g", "vss"),)), LayoutError, "units of member a"),
    ("member name upper-case", _with(members=(Member("A", 1, "da", "g", "vss"),)), LayoutError,
     "member name 'A' is not a lower-case identifier"),
    ("member name with a digit first", _with(members=(Member("1a", 1, "da", "g", "vss"),)), LayoutError,
     "lower-case identifier"),
    ("member name not text", _with(members=(Member(None, 1, "da", "g", "vss"),)), LayoutError, "lower-case"),
    ("member names repeat", _with(members=(Member("a", 1, "da", "g", "vss"), Member("a", 2, "de", "g", "vss"))),
     LayoutError, "member names repeat"),
    ("drain upper-case", _with(members=_members("Da", "g", "vss")), LayoutError,
     "a drain net 'Da' is not a lower-case net name"),
    ("gate with a dash", _with(members=_members("da", "g-1", "vss")), LayoutError, "a gate net 'g-1'"),
    ("source missing", _with(members=_members("da", "g", None)), LayoutError, "a source net None"),
    ("source empty", _with(members=_members("da", "g", "")), LayoutError, "a source net ''"),
    ("drain on the body", _with(members=_members("b", "g", "vss")), LayoutError, "cell's own ports"),
    ("gate on the substrate", _with(members=_members("da", "sub", "vss")), LayoutError, "cell's own ports"),
    ("drain on a stack's inner net", _with(unit=STACKED, members=_members("x_a_1_1", "g", "vss")), LayoutError,
     "clashes with an inner net of stack A_1"),
    ("gate on a dummy's inner net", _with(unit=STACKED, members=_members("da", "x_d1_2", "vss")), LayoutError,
     "clashes with an inner net of stack D1"),
    ("dummy on the body", _with(dummy="b"), LayoutError, "dummy net 'b' is one of the cell's own ports"),
    ("dummy upper-case", _with(dummy="VSS"), LayoutError, "dummy net 'VSS'"),
    ("dummy on an inner net", _with(unit=STACKED, dummy="x_d1_1"), LayoutError, "clashes with an inner net of stack D1"),
    ("cell named as a kit device", _with(name="sg13_lv_nmos"), LayoutError, "the kit's device sg13_lv_nmos"),
    ("member on the dummy net only", _with(members=_members("vss", "vss", "vss")), LayoutError,
     "member a has every terminal on the dummy net vss"),
    ("short ends not a flag", _with(short_ends=1), LayoutError, "short_ends must be True or False"),
    ("short ends as text", _with(short_ends="yes"), LayoutError, "short_ends must be True or False"),
]


@pytest.mark.parametrize("case, spec, error, words", BAD_SPECS, ids=[case[0] for case in BAD_SPECS])
def test_bad_group_is_refused_and_nothing_written(refused_unbuilt, case, spec, error, words):
    refused_unbuilt(spec, error, words)


def test_wrong_kit_is_refused_by_the_check():
    with pytest.raises(KitError, match="nokit"):
        SMALL.check("nokit")


# Groups just inside each limit that the refusals above step past
ACCEPTED = [
    ("every place filled", SMALL),
    ("one spare place", _with(members=SMALL.members[1:])),
    ("one unit a member", _with(members=(Member("a", 1, "da", "g", "vss"),), rows=1, columns=1)),
    ("inner net form without its number", _with(members=_members("x_a", "g", "vss"))),
    ("inner net form without the x", _with(members=_members("a_1_1", "g", "vss"))),
    ("dummy on a port of its own", _with(dummy="dummy")),
    ("dummy on a gate", _with(dummy="g")),
    ("member on the dummy net and one more", _with(members=_members("vss", "g", "vss"))),
    ("NMOS stack at the longest", _with(unit=DeviceSpec("sg13_lv_nmos", 0.25, 9.22, stack=4))),
    ("PMOS stack at the longest", _with(unit=DeviceSpec("sg13_lv_pmos", 0.25, 9.07, stack=4))),
    ("narrow at the longest", _with(unit=DeviceSpec("sg13_lv_nmos", 0.24, 0.29), short_ends=True)),
    ("thick oxide at the least", _with(unit=DeviceSpec("sg13_hv_nmos", 0.3, 0.45), short_ends=True)),
]


@pytest.mark.parametrize("case, spec", ACCEPTED, ids=[case[0] for case in ACCEPTED])
def test_group_just_inside_a_limit_is_accepted(case, spec):
    assert spec.check() is spec


def test_wrong_kit_is_refused_and_nothing_written(tmp_path, monkeypatch):
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        SMALL.check("nokit")

    # Build it through the command line for the wrong kit and find no file
    monkeypatch.setattr(cells, "reference", lambda: {"small": SMALL})
    status = build.main(["small", "--out", str(tmp_path / "out"), "--cache", str(tmp_path / "cache"),
                         "--kit", "nokit"])
    assert status == 1
    assert not (tmp_path / "out").exists()
    assert not (tmp_path / "cache").exists()


def test_small_pattern_by_hand():
    # 2 x 3, centre (0.5, 1): a takes half of the pair (0, 1) and (1, 1), b the pair (0, 0) and (1, 2),
    # c the other half (1, 1) and the pair (0, 2) and (1, 0)
    owner = pattern([("a", 1), ("b", 2), ("c", 3)], 2, 3)
    rows = [[owner[(row, column)] for column in range(3)] for row in range(2)]
    assert rows == [["b", "a", "c"], ["c", "c", "b"]]

    # Hand centroids: a at (0, 1), b on the centre, c at ((1 + 0 + 1) / 3, (1 + 2 + 0) / 3) = (2/3, 1)
    places = {name: [place for place, owner_name in owner.items() if owner_name == name] for name in "abc"}
    assert centroid(places["a"]) == (0.0, 1.0)
    assert centroid(places["b"]) == (0.5, 1.0)
    assert centroid(places["c"]) == pytest.approx((2 / 3, 1.0))


def test_odd_member_takes_the_centre_place():
    # 3 x 3, centre (1, 1): the one-unit member takes it, the others whole pairs, one pair spare
    owner = pattern([("big", 4), ("one", 1), ("two", 2)], 3, 3)
    assert owner[(1, 1)] == "one"
    places = {name: [place for place, owner_name in owner.items() if owner_name == name] for name in ("big", "two")}
    assert centroid(places["big"]) == centroid(places["two"]) == (1.0, 1.0)
    spare = [place for place, name in owner.items() if name is None]
    assert len(spare) == 2 and centroid(spare) == (1.0, 1.0)


def test_every_member_shares_the_centre_where_its_count_allows():
    cases = 0
    for rows, columns in itertools.product(range(1, 5), range(1, 6)):
        centre = ((rows - 1) / 2, (columns - 1) / 2)
        has_middle = rows % 2 == 1 and columns % 2 == 1
        for counts in itertools.product(range(1, 5), repeat=3):
            if sum(counts) > rows * columns:
                continue
            members = [(f"m{index}", count) for index, count in enumerate(counts)]
            owner = pattern(members, rows, columns)
            assert sorted(owner) == sorted(itertools.product(range(rows), range(columns)))
            first_odd = next((name for name, count in sorted(members, key=lambda member: member[1]) if count % 2),
                             None)
            for name, count in members:
                places = [place for place, owner_name in owner.items() if owner_name == name]
                assert len(places) == count
                centred = centroid(places) == centre
                assert centred == (count % 2 == 0 or (has_middle and name == first_odd)), (rows, columns, counts)
            cases += 1
    print(f"group pattern: {cases} member sets, each even member on the centre")
    assert cases > 500


def test_fewest_units_sit_nearest_the_centre():
    owner = pattern([("ref", 10), ("copy_a", 1), ("copy_b", 1)], 12, 1)
    assert [owner[(row, 0)] for row in (5, 6)] == ["copy_a", "copy_b"]


def test_end_length_follows_the_unit():
    assert end_length(DeviceSpec("sg13_lv_nmos", 0.25, 9.2, stack=4)) == 0.5
    assert end_length(DeviceSpec("sg13_lv_nmos", 1.0, 0.13)) == 0.13
    assert end_length(DeviceSpec("sg13_lv_nmos", 0.24, 0.29)) == devices.NARROW_LONGEST
    assert end_length(DeviceSpec("sg13_hv_nmos", 0.3, 0.45)) == 0.45
    assert end_length(DeviceSpec("sg13_hv_nmos", 0.3, 1.0)) == 0.5


def test_reference_netlists_by_hand():
    text = group_netlist(cells.GROUP_PMOS)
    assert ".subckt group_pmos d1 d2 d3 out pg vdd b sub" in text
    for drain in ("d1", "d2", "d3"):
        assert text.count(f" {drain} pg vdd b sg13_lv_pmos w=4u l=5u") == 3
    assert text.count(" out pg vdd b sg13_lv_pmos w=4u l=5u") == 1

    # Ring of 7 rows by 4 columns round the 10 members: 4 units above and below them, 14 short ends of L = 0.5 um
    assert text.count(" vdd vdd vdd b sg13_lv_pmos w=4u l=5u") == 4
    assert text.count(" vdd vdd vdd b sg13_lv_pmos w=4u l=0.5u") == 14
    assert " m=" not in text

    # The diode's stacks run from vg through their inner nets to vss
    text = group_netlist(cells.GROUP_NMOS)
    assert ".subckt group_nmos vg da db vss b" in text
    assert text.count("\nXREF_") == 10 * 4
    assert text.count(" vg vg x_ref_") == 10
    assert text.count(" da vg x_copy_a_1_1 b") == 1 and text.count(" db vg x_copy_b_1_1 b") == 1
    assert " m=" not in text


def _layout_counts(spec, layout):
    """Unit instances and gate stripes across Activ in the top cell"""

    top = layout.cell(spec.name)
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["GatPoly"])))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"])))
    return sum(1 for _ in top.each_inst()), (poly & activ).merged().count()


@pytest.mark.parametrize("name", ["group_nmos", "group_sweep_many", "group_sweep_fingers", "group_sweep_hvnmos"])
def test_netlist_has_the_layout_devices(name, device_cache):
    spec = cells.reference()[name]
    print(f"drawing {name}", flush=True)
    layout = draw_group(spec, device_cache)
    instances, gates = _layout_counts(spec, layout)

    # One instance a unit, one line a device in series, ng gates on each line
    lines = [line.split() for line in netlist(spec).splitlines() if line.startswith("X")]
    units = {re.sub(r"S[0-9]+$", "", line[0]) for line in lines}
    assert instances == spec.units + len(spec.dummies()) == len(units)
    assert gates == sum(int(next(word for word in line if word.startswith("ng="))[3:]) for line in lines)

    # Find every port labelled in the top cell
    top = layout.cell(spec.name)
    labels = set()
    for layer_name in ("Metal1.pin", "Metal2.pin"):
        layer = layout.layer(*kit.LAYERS[layer_name])
        labels |= {shape.text.string for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert labels == set(spec.ports)


def _drawn_places(spec, layout):
    """Drawn origin in nm of each active place, from the instances of the group's own unit"""

    top = layout.cell(spec.name)
    unit_cell = layout.cell(f"{spec.name}_{spec.unit.name}").cell_index()
    origins = [instance.trans.disp for instance in top.each_inst() if instance.cell_index == unit_cell]
    xs = sorted({point.x for point in origins})
    ys = sorted({point.y for point in origins})

    # Short ends leave the end columns to other cells; the ring rows are always the unit's
    xs = xs if spec.short_ends else xs[1:-1]
    ys = ys[1:-1]
    assert (len(ys), len(xs)) == (spec.rows, spec.columns)
    return {(row, column): (xs[column], ys[row]) for row in range(spec.rows) for column in range(spec.columns)}


@pytest.mark.parametrize("name", ["group_nmos", "group_pmos", "group_sweep_many"])
def test_drawn_pairs_are_point_symmetric(name, device_cache):
    spec = cells.reference()[name]
    print(f"drawing {name}", flush=True)
    drawn = _drawn_places(spec, draw_group(spec, device_cache))
    centre = centroid(list(drawn.values()))

    # Each place and its mirror image meet at the centre of the drawn places
    for (row, column), (x, y) in drawn.items():
        partner = drawn[(spec.rows - 1 - row, spec.columns - 1 - column)]
        assert abs((x + partner[0]) / 2 - centre[0]) <= GRID_STEP
        assert abs((y + partner[1]) / 2 - centre[1]) <= GRID_STEP

    # A member with an even count, or on the centre place, has its drawn centroid on the centre
    owner = pattern([(member.name, member.units) for member in spec.members], spec.rows, spec.columns)
    for member in spec.members:
        places = [place for place, name in owner.items() if name == member.name]
        if centroid(places) != ((spec.rows - 1) / 2, (spec.columns - 1) / 2):
            continue
        found = centroid([drawn[place] for place in places])
        print(f"  {member.name}: drawn centroid {found[0] - centre[0]:+.1f}, {found[1] - centre[1]:+.1f} nm")
        assert abs(found[0] - centre[0]) <= GRID_STEP and abs(found[1] - centre[1]) <= GRID_STEP


def test_short_ends_are_one_finger_of_the_end_length(device_cache):
    spec = cells.reference()["group_sweep_fingers"]
    end = DeviceSpec(spec.unit.kind, spec.unit.width, end_length(spec.unit))
    dummies = spec.dummies()
    assert dummies.count(end) == 2 * spec.rows + 4
    assert len(dummies) == 2 * (spec.columns + 2) + 2 * spec.rows
    assert "w=0.5u l=0.5u ng=1" in group_netlist(spec)


def test_repeated_build_gives_identical_bytes(tmp_path):
    spec = cells.reference()["group_sweep_short_stack"]
    print("building the short stack group twice from empty caches", flush=True)
    first = write_gds(draw_group(spec, tmp_path / "cache_first"), tmp_path / "first.gds")
    second = write_gds(draw_group(spec, tmp_path / "cache_second"), tmp_path / "second.gds")
    assert hashlib.sha256(first.read_bytes()).digest() == hashlib.sha256(second.read_bytes()).digest()
    assert group_netlist(spec) == group_netlist(dataclasses.replace(spec))


def test_reference_groups_are_inside_their_model_range():
    for spec in [cells.GROUP_PMOS, cells.GROUP_NMOS, *cells.group_sweep()]:
        print(f"checking {spec.name}", flush=True)
        for unit in spec.grid().units():
            (low_length, high_length), (low_width, high_width) = devices.valid_range(unit.kind)
            assert low_length <= unit.length <= high_length and low_width <= unit.width <= high_width
            assert math.isclose(unit.width, spec.unit.width)
