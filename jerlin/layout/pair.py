"""Common-centroid pair"""

from dataclasses import dataclass

from jerlin import kit
from jerlin.devices import DeviceSpec
from jerlin.layout.draw import LayoutError
from jerlin.layout.grid import (Grid, Place, centroid, check_count, check_name, check_reach, check_unit, draw_grid,
                               dummy_count)
from jerlin.layout.names import check_clashes

NETS = ("s", "ga", "gb", "da", "db")


def pattern(units, rows):
    """Device a or b of each place (row, column): ABBA along a row, mirrored on every other row"""

    columns = 2 * units // rows
    owner = {}
    for row in range(rows):
        for column in range(columns):
            first = column % 4 in (0, 3)
            owner[(row, column)] = "a" if first != (row % 2 == 1) else "b"
    return owner


@dataclass(frozen=True)
class PairSpec:
    """Two devices a and b of units identical units each, on rows rows, with a common source"""

    name: str
    unit: DeviceSpec
    units: int
    rows: int

    def check(self, kit_name=kit.KIT):
        """Raise LayoutError, DeviceError or KitError for a pair that can't be drawn"""

        # Refuse another kit, or one that is not installed
        kit.kit_root(kit_name)

        check_name(self.name)
        check_count("units", self.units, least=2)
        if self.units % 2:
            raise LayoutError(f"{self.name}: each device needs an even number of units, not {self.units}")
        check_count("rows", self.rows)
        if (2 * self.units) % self.rows:
            raise LayoutError(f"{self.name}: {2 * self.units} units do not fill {self.rows} rows")

        # Refuse a pattern whose centroids would not coincide
        owner = pattern(self.units, self.rows)
        places = {device: [place for place, name in owner.items() if name == device] for device in "ab"}
        if centroid(places["a"]) != centroid(places["b"]):
            raise LayoutError(f"{self.name}: {self.units} units a device on {self.rows} rows give no common "
                              f"centroid in ABBA rows; choose another row count")

        check_unit(self.unit)
        check_reach(self.unit, kit_name)
        check_clashes(self.name, self.ports, {}, self.grid().cells())
        return self

    @property
    def columns(self):
        return 2 * self.units // self.rows

    @property
    def ports(self):
        extra = ["sub"] if self.unit.well else []
        return ["da", "db", "ga", "gb", "s", "b"] + extra

    @property
    def dummies(self):
        return dummy_count(self.rows, self.columns)

    def grid(self):
        nets = {"a": Place("da", "ga", "s"), "b": Place("db", "gb", "s")}
        places = {place: nets[device] for place, device in pattern(self.units, self.rows).items()}
        return Grid(self.name, self.unit, self.rows, self.columns, places, NETS, NETS)


def draw_pair(spec, cache_dir, kit_name=kit.KIT):
    """Layout of the pair as a klayout.db.Layout whose top cell is spec.name"""

    spec.check(kit_name)
    return draw_grid(spec.grid(), cache_dir, kit_name)
