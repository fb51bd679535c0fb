"""Ratioed current mirror with an optional cascode pair"""

from dataclasses import dataclass

from jerlin import kit
from jerlin.devices import DeviceSpec
from jerlin.layout.draw import LayoutError
from jerlin.layout.grid import (Grid, Place, check_count, check_flag, check_name, check_reach, check_unit, draw_grid,
                                dummy_count)
from jerlin.layout.names import check_clashes


def pattern(input_units, output_units, rows):
    """Input or output of each place (row, column): input units in point-symmetric pairs nearest the centre"""

    columns = (input_units + output_units) // rows
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    order = sorted(((row, column) for row in range(rows) for column in range(columns)),
                   key=lambda place: ((place[0] - centre[0]) ** 2 + (place[1] - centre[1]) ** 2, place))

    # Group places with their mirror image through the centre
    groups = []
    taken = set()
    for place in order:
        if place in taken:
            continue
        partner = (rows - 1 - place[0], columns - 1 - place[1])
        group = [place] if partner == place else [place, partner]
        taken.update(group)
        groups.append(group)

    # Give the input the centre when its count is odd, then the pairs nearest the centre
    chosen = list(groups[0]) if input_units % 2 and len(groups[0]) == 1 else []
    for group in groups:
        need = input_units - len(chosen)
        if need <= 0:
            break
        if len(group) == 2:
            chosen += group if need >= 2 else group[:1]
    return {place: "input" if place in chosen else "output" for place in order}


@dataclass(frozen=True)
class MirrorSpec:
    """Input of input_units and output of output_units identical units, optionally cascoded"""

    name: str
    unit: DeviceSpec
    input_units: int
    output_units: int
    rows: int
    cascode: bool = False

    def check(self, kit_name=kit.KIT):
        """Raise LayoutError, DeviceError or KitError for a mirror that can't be drawn"""

        # Refuse another kit, or one that is not installed
        kit.kit_root(kit_name)

        check_name(self.name)
        check_count("input units", self.input_units)
        check_count("output units", self.output_units)
        check_count("rows", self.rows)
        total = self.input_units + self.output_units
        if total % self.rows:
            raise LayoutError(f"{self.name}: {total} units do not fill {self.rows} rows")
        check_flag("cascode", self.cascode)
        check_unit(self.unit)
        check_reach(self.unit, kit_name)
        middles = {net: "a middle net of the cascode" for net in self.nets if net not in self.ports}
        check_clashes(self.name, self.ports, middles, self.grid().cells())
        return self

    @property
    def columns(self):
        return (self.input_units + self.output_units) // self.rows

    @property
    def nets(self):
        if self.cascode:
            return ("s", "in", "out", "cas", "mid_in", "mid_out")
        return ("s", "in", "out")

    @property
    def ports(self):
        extra = ["sub"] if self.unit.well else []
        cascode = ["cas"] if self.cascode else []
        return ["in", "out"] + cascode + ["s", "b"] + extra

    @property
    def dummies(self):
        return dummy_count(self.rows * (2 if self.cascode else 1), self.columns)

    def grid(self):
        owner = pattern(self.input_units, self.output_units, self.rows)
        places = {}
        for (row, column), side in owner.items():
            drain = "in" if side == "input" else "out"
            if not self.cascode:
                places[(row, column)] = Place(drain, "in", "s")
                continue

            # Stack each cascode unit in the same column, rows above the mirror
            middle = f"mid_{drain}"
            places[(row, column)] = Place(middle, "in", "s")
            places[(row + self.rows, column)] = Place(drain, "cas", middle)
        rows = self.rows * (2 if self.cascode else 1)
        ports = tuple(net for net in self.nets if net in self.ports)
        return Grid(self.name, self.unit, rows, self.columns, places, self.nets, ports)


def draw_mirror(spec, cache_dir, kit_name=kit.KIT):
    """Layout of the mirror as a klayout.db.Layout whose top cell is spec.name"""

    spec.check(kit_name)
    return draw_grid(spec.grid(), cache_dir, kit_name)
