"""Unit-device array with dummies and guard ring"""

from dataclasses import dataclass, field

from jerlin import kit
from jerlin.devices import DeviceSpec
from jerlin.layout.draw import LayoutError
from jerlin.layout.grid import (Grid, Place, check_count, check_name, check_pairs, check_reach, check_segment_name,
                                check_unit, draw_grid, dummy_count)
from jerlin.layout.names import check_clashes

RESERVED_NETS = ("g", "s", "b", "sub")


@dataclass(frozen=True)
class ArraySpec:
    """rows by columns of one unit, each unit on the drain net of its segment"""

    name: str
    unit: DeviceSpec
    rows: int
    columns: int
    segments: tuple = field(default_factory=tuple)

    def check(self, kit_name=kit.KIT):
        """Raise LayoutError, DeviceError or KitError for an array that can't be drawn"""

        # Refuse another kit, or one that is not installed
        kit.kit_root(kit_name)

        check_name(self.name)
        check_unit(self.unit)
        check_count("rows", self.rows)
        check_count("columns", self.columns)
        check_pairs("segments", self.segments, "(name, units)")
        if not self.segments:
            raise LayoutError("the segment list is empty")
        names = []
        for segment in self.segments:
            if not isinstance(segment, (tuple, list)) or len(segment) != 2:
                raise LayoutError(f"segment {segment!r} is not a (name, units) pair")
            name, units = segment
            check_segment_name(name, RESERVED_NETS)
            if not isinstance(units, int) or isinstance(units, bool) or units < 1:
                raise LayoutError(f"segment {name} needs a whole number of units, not {units!r}")
            names.append(name)
        if len(set(names)) != len(names):
            raise LayoutError(f"segment names repeat: {names}")
        total = sum(units for _, units in self.segments)
        if total != self.rows * self.columns:
            raise LayoutError(f"segments add up to {total} units, the array holds "
                              f"{self.rows} x {self.columns} = {self.rows * self.columns}")
        check_reach(self.unit, kit_name)
        check_clashes(self.name, self.ports, {}, self.grid().cells())
        return self

    @property
    def drain_nets(self):
        return [f"d_{name}" for name, _ in self.segments]

    @property
    def ports(self):
        extra = ["sub"] if self.unit.well else []
        return self.drain_nets + ["g", "s", "b"] + extra

    @property
    def dummies(self):
        return dummy_count(self.rows, self.columns)

    def grid(self):
        owner = assign(self)
        places = {place: Place(f"d_{name}", "g", "s") for place, name in owner.items()}
        nets = ("s", "g", *self.drain_nets)
        return Grid(self.name, self.unit, self.rows, self.columns, places, nets, nets)


def assign(spec):
    """Segment of each active place (row, column), smallest segments nearest the centre"""

    centre_row = (spec.rows - 1) / 2
    centre_column = (spec.columns - 1) / 2
    places = sorted(((row, column) for row in range(spec.rows) for column in range(spec.columns)),
                    key=lambda place: ((place[0] - centre_row) ** 2 + (place[1] - centre_column) ** 2,
                                       place[0], place[1]))
    order = sorted(spec.segments, key=lambda segment: segment[1])
    owner = {}
    for name, units in order:
        for _ in range(units):
            owner[places.pop(0)] = name
    return owner


def draw_array(spec, cache_dir, kit_name=kit.KIT):
    """Layout of the array as a klayout.db.Layout whose top cell is spec.name"""

    spec.check(kit_name)
    return draw_grid(spec.grid(), cache_dir, kit_name)
