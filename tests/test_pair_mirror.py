"""Common-centroid pair and ratioed mirror tests"""

import klayout.db as db
import pytest

from jerlin import cells, kit
from jerlin.devices import DeviceError, DeviceSpec
from jerlin.layout.draw import LayoutError
from jerlin.layout.grid import centroid
from jerlin.layout.mirror import MirrorSpec, draw_mirror
from jerlin.layout.mirror import pattern as mirror_pattern
from jerlin.layout.pair import PairSpec, draw_pair
from jerlin.layout.pair import pattern as pair_pattern
from jerlin.schematic import mirror_netlist, pair_netlist

NMOS = DeviceSpec("sg13_lv_nmos", 0.5, 1.0)
PMOS = DeviceSpec("sg13_lv_pmos", 0.5, 1.0)
GRID_STEP = round(kit.GRID * 1000)


def _places(owner, name):
    return [place for place, device in owner.items() if device == name]


def _drawn_centroids(layout, spec, owner, first, second):
    """Centroids in nm of the two devices' unit origins, read from the drawn instances"""

    top = layout.cell(spec.name)
    origins = [instance.trans.disp for instance in top.each_inst()]
    xs = sorted({point.x for point in origins})
    ys = sorted({point.y for point in origins})

    # Active units sit inside the ring of dummies
    def point(place):
        return xs[place[1] + 1], ys[place[0] + 1]

    result = []
    for name in (first, second):
        points = [point(place) for place in _places(owner, name)]
        result.append((sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
    return result


def _accepted(spec):
    try:
        spec.check()
    except LayoutError:
        return False
    return True


def test_every_accepted_pair_pattern_has_a_common_centroid():
    accepted = 0
    for units in range(1, 33):
        for rows in range(1, 2 * units + 1):
            if not _accepted(PairSpec("pair", NMOS, units, rows)):
                continue
            owner = pair_pattern(units, rows)
            assert centroid(_places(owner, "a")) == centroid(_places(owner, "b")), (units, rows)
            accepted += 1
    print(f"pair: {accepted} accepted patterns, each with a common centroid")
    assert accepted > 20


def test_pair_pattern_is_abba_over_baab():
    owner = pair_pattern(4, 2)
    rows = ["".join(owner[(row, column)] for column in range(4)) for row in range(2)]
    assert rows == ["abba", "baab"]


def test_mirror_centroids_coincide_where_the_counts_allow():
    for rows in range(1, 5):
        for input_units in range(1, 9):
            for output_units in range(1, 13):
                total = input_units + output_units
                if total % rows:
                    continue
                columns = total // rows
                owner = mirror_pattern(input_units, output_units, rows)
                assert len(_places(owner, "input")) == input_units
                centre_exists = rows % 2 == 1 and columns % 2 == 1
                can = input_units % 2 == 0 or centre_exists
                same = centroid(_places(owner, "input")) == centroid(_places(owner, "output"))
                assert same == can, (input_units, output_units, rows)


def test_mirror_one_to_four_puts_the_input_in_the_middle():
    owner = mirror_pattern(1, 4, 1)
    assert [owner[(0, column)] for column in range(5)] == ["output"] * 2 + ["input"] + ["output"] * 2


@pytest.mark.parametrize("name", ["pair_reference", "pair_sweep_pmos_row"])
def test_drawn_pair_centroids_coincide(name, device_cache):
    spec = cells.reference()[name]
    print(f"drawing {name}")
    layout = draw_pair(spec, device_cache)
    first, second = _drawn_centroids(layout, spec, pair_pattern(spec.units, spec.rows), "a", "b")
    assert abs(first[0] - second[0]) <= GRID_STEP and abs(first[1] - second[1]) <= GRID_STEP


@pytest.mark.parametrize("name", ["mirror_nmos", "mirror_output", "mirror_sweep_nmos_odd"])
def test_drawn_mirror_centroids_coincide(name, device_cache):
    spec = cells.reference()[name]
    print(f"drawing {name}")
    layout = draw_mirror(spec, device_cache)
    owner = mirror_pattern(spec.input_units, spec.output_units, spec.rows)
    first, second = _drawn_centroids(layout, spec, owner, "input", "output")
    assert abs(first[0] - second[0]) <= GRID_STEP and abs(first[1] - second[1]) <= GRID_STEP

    # Find every port labelled in the top cell
    top = layout.cell(spec.name)
    labels = set()
    for layer_name in ("Metal1.pin", "Metal2.pin"):
        layer = layout.layer(*kit.LAYERS[layer_name])
        labels |= {shape.text.string for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert labels == set(spec.ports)


BAD_SPECS = [
    ("odd units", PairSpec("pair", NMOS, 3, 1), LayoutError, "even number of units"),
    ("no common centroid", PairSpec("pair", NMOS, 2, 4), LayoutError, "no common centroid"),
    ("one unit", PairSpec("pair", NMOS, 1, 1), LayoutError, "units must be a whole number of 2"),
    ("rows do not divide", PairSpec("pair", NMOS, 4, 3), LayoutError, "do not fill 3 rows"),
    ("pair of unknown kind", PairSpec("pair", DeviceSpec("nokit_nmos", 0.5, 1.0), 2, 2), DeviceError,
     "unknown device"),
    ("pair too long for the taps", PairSpec("pair", DeviceSpec("sg13_lv_nmos", 0.3, 9.23, stack=4), 2, 2),
     LayoutError, "LU.b"),
    ("pair outside the range", PairSpec("pair", DeviceSpec("sg13_lv_nmos", 0.3, 10.01), 2, 2), DeviceError,
     "L from 0.13 to 10 um"),
    ("pair narrow below the short contact", PairSpec("pair", DeviceSpec("sg13_lv_pmos", 0.2, 0.39), 2, 2),
     DeviceError, "M1.b"),
    ("pair of a bad name", PairSpec("pair one", NMOS, 2, 2), LayoutError, "plain identifier"),
    ("mirror without input", MirrorSpec("mirror", NMOS, 0, 4, 1), LayoutError, "input units"),
    ("mirror without output", MirrorSpec("mirror", NMOS, 1, 0, 1), LayoutError, "output units"),
    ("mirror rows do not divide", MirrorSpec("mirror", NMOS, 1, 4, 2), LayoutError, "do not fill 2 rows"),
    ("mirror cascode not a flag", MirrorSpec("mirror", NMOS, 1, 1, 1, cascode="yes"), LayoutError, "True or False"),
    ("mirror of unknown kind", MirrorSpec("mirror", DeviceSpec("sg13_lv_npn", 0.5, 1.0), 1, 1, 1), DeviceError,
     "unknown device"),
    ("mirror too long for the taps", MirrorSpec("mirror", DeviceSpec("sg13_lv_pmos", 0.3, 9.08, stack=4), 1, 1, 1),
     LayoutError, "LU.a"),
    ("mirror outside the range", MirrorSpec("mirror", DeviceSpec("sg13_lv_pmos", 10.01, 1.0), 1, 1, 1),
     DeviceError, "W from 0.15 to 10 um"),
]


@pytest.mark.parametrize("case, spec, error, words", BAD_SPECS, ids=[case[0] for case in BAD_SPECS])
def test_bad_spec_is_refused_and_nothing_written(refused_unbuilt, case, spec, error, words):
    refused_unbuilt(spec, error, words)


def test_pair_netlist_has_each_unit_and_no_multiplier():
    spec = PairSpec("pair", PMOS, 4, 2)
    text = pair_netlist(spec)
    assert ".subckt pair da db ga gb s b sub" in text
    assert text.count(" da ga s b sg13_lv_pmos") == 4
    assert text.count(" db gb s b sg13_lv_pmos") == 4
    assert text.count(" s s s b sg13_lv_pmos") == spec.dummies == 2 * 6 + 2 * 2
    assert " m=" not in text


def test_cascoded_mirror_netlist_stacks_each_unit():
    spec = MirrorSpec("mirror", NMOS, 2, 8, 2, cascode=True)
    text = mirror_netlist(spec)
    assert ".subckt mirror in out cas s b" in text
    assert text.count(" mid_in in s b sg13_lv_nmos") == 2
    assert text.count(" in cas mid_in b sg13_lv_nmos") == 2
    assert text.count(" mid_out in s b sg13_lv_nmos") == 8
    assert text.count(" out cas mid_out b sg13_lv_nmos") == 8
    assert text.count(" s s s b sg13_lv_nmos") == spec.dummies == 2 * 7 + 2 * 4
    assert " m=" not in text


def test_plain_mirror_input_is_diode_connected():
    text = mirror_netlist(MirrorSpec("mirror", NMOS, 1, 4, 1))
    assert ".subckt mirror in out s b" in text
    assert text.count(" in in s b sg13_lv_nmos") == 1
    assert text.count(" out in s b sg13_lv_nmos") == 4
