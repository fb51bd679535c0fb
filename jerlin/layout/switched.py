"""Switched-width array: sense devices behind series switches, binary or thermometer"""

import math
import re
from dataclasses import dataclass

from jerlin import devices, kit
from jerlin.devices import DeviceError, DeviceSpec
from jerlin.layout.draw import LayoutError
from jerlin.layout.grid import (Grid, Place, check_count, check_flag, check_name, check_pairs, check_reach,
                                check_segment_name, check_unit, draw_grid)
from jerlin.layout.names import check_clashes, stack_nets

# A thin-oxide series switch may have at most a fifth of its segment's W/L, since it leaks when off. A
# thick-oxide one leaks far less and may take up to twice the segment's W/L (plan, "Trim switches").
LARGEST_SWITCH_RATIO = 0.2
LARGEST_THICK_RATIO = 2.0

# Short end dummies: long enough for a thick-oxide gate, and a fraction of a sense unit's length
END_LENGTH = 0.5

BASE = "base"
BASE_GATE = "en"
DUMP = "dump"
COMPLEMENT = "b"
RESERVED_NETS = ("d", "g", "s", "b", "sub", BASE_GATE, DUMP)


@dataclass(frozen=True)
class SwitchedSpec:
    """Sense devices on a common gate and source, each segment behind its own series switch to the drain d.

    segments: (name, count) pairs of whole sense units, or (name, widths) pairs with one sense device of the
    unit's L for each width in um. The segment named base has its switch on en, every other on a port of
    its own name. pattern: the grid's columns from left to right, "a" for sense and "s" for switch columns.
    A sense device is a stack of the unit's stack; each switch part is a stack of switch_stack devices of
    switch_length, switch_width wide where given, else at switch_ratio of its segment's W/L.

    With steering every trim segment has a second switch, from its middle net to the port dump, whose gate is
    the port of the segment's name with b added, so that the segment's current goes to d or to dump.
    base_switch, where given, is the base's own switch device in place of the others' size."""

    name: str
    unit: DeviceSpec
    segments: tuple
    rows: int
    pattern: str
    switch_kind: str
    switch_length: float
    switch_ratio: float = LARGEST_SWITCH_RATIO
    thermometer: bool = False
    switch_stack: int = 1
    switch_width: float = None
    steering: bool = False
    base_switch: DeviceSpec = None

    def check(self, kit_name=kit.KIT):
        """Raise LayoutError, DeviceError or KitError for an array that can't be drawn"""

        # Refuse another kit, or one that is not installed
        kit.kit_root(kit_name)

        check_name(self.name)
        check_unit(self.unit)
        check_count("rows", self.rows)
        check_flag("thermometer", self.thermometer)
        check_flag("steering", self.steering)
        if self.unit.well or self.unit.thick:
            raise LayoutError(f"{self.unit.kind}: the switched array takes thin-oxide sg13_lv_nmos sense devices only")
        if not isinstance(self.switch_kind, str) or devices.KINDS.get(self.switch_kind, {}).get("well", "") is not None:
            raise LayoutError(f"switch kind {self.switch_kind!r} must be an NMOS of "
                              f"{', '.join(kind for kind, facts in devices.KINDS.items() if facts['well'] is None)}")
        if not isinstance(self.pattern, str) or not re.fullmatch(r"[as]+", self.pattern) \
                or "a" not in self.pattern or "s" not in self.pattern:
            raise LayoutError(f"pattern {self.pattern!r} must hold only 'a' and 's', and at least one of each")
        self._check_segments()
        self._check_ratio()
        sense = self.sense_devices()
        places = self.rows * self.pattern.count("a")
        if len(sense) != places:
            raise LayoutError(f"segments make {len(sense)} sense devices, the array holds "
                              f"{self.rows} x {self.pattern.count('a')} = {places}")
        parts = self.switch_parts()
        room = self.rows * self.pattern.count("s")
        if len(parts) > room:
            raise LayoutError(f"the switches need {len(parts)} parts no wider than the widest sense device, "
                              f"the array has {room} switch places")
        grid = self.grid()
        for unit in {unit.name: unit for unit in grid.units()}.values():
            unit.check()
            check_reach(unit, kit_name)

        # Keep the ports clear of the middle nets and the stacks' inner nets
        made = {self.middle(name): f"the middle net of segment {name}" for name in self.names}
        made.update(stack_nets((instance, device) for instance, _, _, device in self.instances()))
        check_clashes(self.name, self.ports, made, grid.cells())
        return self

    def _check_segments(self):
        check_pairs("segments", self.segments, "(name, units) or (name, widths)")
        if not self.segments:
            raise LayoutError("the segment list is empty")
        names = []
        modes = set()
        for segment in self.segments:
            if not isinstance(segment, (tuple, list)) or len(segment) != 2:
                raise LayoutError(f"segment {segment!r} is not a (name, units) or (name, widths) pair")
            name, value = segment
            check_segment_name(name, RESERVED_NETS)
            names.append(name)
            if isinstance(value, int) and not isinstance(value, bool):
                if value < 1:
                    raise LayoutError(f"segment {name} needs one unit or more, not {value}")
                modes.add("units")
                continue
            if not isinstance(value, (tuple, list)) or not value:
                raise LayoutError(f"segment {name} needs a whole number of units or a list of widths, not {value!r}")
            for width in value:
                if not isinstance(width, (int, float)) or isinstance(width, bool) or not math.isfinite(width):
                    raise LayoutError(f"segment {name}: width {width!r} is not a number of um")
                if not kit.on_grid(width) or not kit.on_grid(width, devices.MAGIC_GRID):
                    raise LayoutError(f"segment {name}: width {width} um is off the {kit.GRID} um grid or the "
                                      f"{devices.MAGIC_GRID} um grid on which Magic's generator draws")

                # Name the sense width before any switch is sized from it
                try:
                    self.sense_device(width).check()
                except DeviceError as error:
                    raise LayoutError(f"segment {name}: sense width {width:g} um is refused: {error}") from error
            modes.add("widths")
        if len(modes) != 1:
            raise LayoutError("segments must all be whole units or all be widths, not a mix")
        if len(set(names)) != len(names):
            raise LayoutError(f"segment names repeat: {names}")
        if self.steering and set(names) & {self.complement(name) for name in names}:
            raise LayoutError(f"segment names {names} hold a complement of another, which steering needs")
        if BASE not in names:
            raise LayoutError(f"no segment named {BASE}: the base is the always-on part of the array")
        if self.thermometer:
            sizes = [self.segment_width(name) for name in names if name != BASE]
            for index, (before, after) in enumerate(zip(sizes, sizes[1:])):
                if after <= before:
                    raise LayoutError(f"a thermometer series must increase: segment {index + 2} is "
                                      f"{after:g} um against {before:g} um before it")

    def _check_ratio(self):
        if self.base_switch is not None:
            if isinstance(self.base_switch, DeviceSpec):
                self.base_switch.check()
            if not isinstance(self.base_switch, DeviceSpec) or self.base_switch.well:
                raise LayoutError(f"the base switch must be an NMOS DeviceSpec, not {self.base_switch!r}")
        if self.switch_width is not None:
            DeviceSpec(self.switch_kind, self.switch_width, self.switch_length, stack=self.switch_stack).check()
            if not self.steering and not devices.KINDS[self.switch_kind]["thick"]:
                raise LayoutError("a thin-oxide series switch is sized by its ratio, at most a fifth of its segment's "
                                  "W/L; a fixed switch width is for thick oxide or steering")
            return
        if self.steering:
            raise LayoutError("steering switches take a fixed switch_width, not a ratio")
        ratio = self.switch_ratio
        if not isinstance(ratio, (int, float)) or isinstance(ratio, bool) or not math.isfinite(ratio):
            raise LayoutError(f"switch ratio {ratio!r} is not a number")
        thick = devices.KINDS[self.switch_kind]["thick"]
        largest = LARGEST_THICK_RATIO if thick else LARGEST_SWITCH_RATIO
        if not 0 < ratio <= largest:
            oxide = "thick" if thick else "thin"
            raise LayoutError(f"switch ratio {ratio:g}: a {oxide}-oxide switch may have at most {largest:g} of its "
                              f"segment's W/L, so the ratio must be above 0 and at most {largest:g}")
        DeviceSpec(self.switch_kind, 1.0, self.switch_length, stack=self.switch_stack).check()

    @property
    def names(self):
        return [name for name, _ in self.segments]

    def widths(self, name):
        """Finger widths of the segment's sense devices in um"""

        value = dict(self.segments)[name]
        if isinstance(value, int):
            return [self.unit.width] * value
        return list(value)

    def segment_width(self, name):
        return sum(self.widths(name)) * self.unit.fingers

    def sense_devices(self):
        """(segment, device) for each sense device, segments in the given order"""

        return [(name, self.sense_device(width)) for name in self.names for width in self.widths(name)]

    def sense_device(self, width):
        return DeviceSpec(self.unit.kind, width, self.unit.length, self.unit.fingers, self.unit.stack)

    def segment_squares(self, name):
        return self.segment_width(name) / (self.unit.length * self.unit.stack)

    def switch_parts(self):
        """(segment, device) for each switch part: W/L at the ratio, split no wider than the widest sense device"""

        widest = max(device.width for _, device in self.sense_devices())
        parts = []
        for name in self.names:
            if name == BASE and self.base_switch is not None:
                parts.append((name, self.base_switch))
                continue
            if self.switch_width is not None:
                parts.append((name, DeviceSpec(self.switch_kind, self.switch_width, self.switch_length,
                                               stack=self.switch_stack)))
                continue
            total = self.switch_ratio * self.segment_squares(name) * self.switch_length * self.switch_stack
            count = max(1, math.ceil(total / widest - 1e-9))
            width = math.floor(total / count / devices.MAGIC_GRID + 1e-6) * devices.MAGIC_GRID
            device = DeviceSpec(self.switch_kind, round(width, 3), self.switch_length, stack=self.switch_stack)
            try:
                device.check()
            except DeviceError as error:
                raise LayoutError(f"the switch of segment {name} at {self.switch_ratio:g} of its W/L would be "
                                  f"{width:.3f} um wide at L = {self.switch_length:g} um: {error}") from error
            parts += [(name, device)] * count
        return parts

    def dump_parts(self):
        """(segment, device) for each steering switch to dump, one for each trim segment"""

        if not self.steering:
            return []
        return [(name, device) for name, device in self.switch_parts() if name != BASE]

    def gate(self, name):
        return BASE_GATE if name == BASE else name

    def complement(self, name):
        return f"{name}{COMPLEMENT}"

    def middle(self, name):
        """Net between a segment's sense devices and its switches"""

        return f"m_{name}"

    @property
    def trims(self):
        return [name for name in self.names if name != BASE]

    @property
    def complements(self):
        return [self.complement(name) for name in self.trims] if self.steering else []

    @property
    def ports(self):
        dump = [DUMP] if self.steering else []
        return ["d", "g", "s", BASE_GATE, *self.trims, *self.complements, *dump, "b"]

    @property
    def nets(self):
        dump = (DUMP,) if self.steering else ()
        return ("s", "g", "d", *dump, BASE_GATE, *self.trims, *self.complements,
                *[self.middle(name) for name in self.names])

    def places(self):
        """Place of every sense and switch device by (row, column); spare switch places hold dummies"""

        sense_columns = [column for column, kind in enumerate(self.pattern) if kind == "a"]
        switch_columns = [column for column, kind in enumerate(self.pattern) if kind == "s"]

        # Sense devices centre-out, the smallest segments nearest the centre
        centre_row = (self.rows - 1) / 2
        centre_column = (len(sense_columns) - 1) / 2
        order = sorted(((row, index) for row in range(self.rows) for index in range(len(sense_columns))),
                       key=lambda place: ((place[0] - centre_row) ** 2 + (place[1] - centre_column) ** 2,
                                          place[0], place[1]))
        sense = self.sense_devices()
        ranked = sorted(self.names, key=self.segment_width)
        places = {}
        for name in ranked:
            for segment, device in sense:
                if segment == name:
                    row, index = order.pop(0)
                    places[(row, sense_columns[index])] = Place(self.middle(name), "g", "s", device)

        # Give each switch place a part of the nearest segment in its row, switches to d before those to dump
        parts = [(name, device, "d") for name, device in self.switch_parts()]
        parts += [(name, device, DUMP) for name, device in self.dump_parts()]
        filler = min((device for _, device, _ in parts), key=lambda device: device.width)
        segment = {self.middle(name): name for name in self.names}
        free = []
        for row in range(self.rows):
            for column in switch_columns:
                near = sorted(sense_columns, key=lambda sense_column: (abs(sense_column - column), sense_column))
                wanted = [segment[places[(row, sense_column)].drain] for sense_column in near]
                choice = next((part for name in wanted for part in parts if part[0] == name), None)
                if choice is None:
                    free.append((row, column))
                    continue
                parts.remove(choice)
                places[(row, column)] = self.switch_place(*choice)

        # Put parts left over in the free places nearest their segment's rows, then fill the rest
        for name, device, side in parts:
            rows = [row for (row, _), place in places.items() if place.drain == self.middle(name)]
            centre = sum(rows) / len(rows)
            place = min(free, key=lambda spot: (abs(spot[0] - centre), spot))
            free.remove(place)
            places[place] = self.switch_place(name, device, side)
        for place in free:
            places[place] = Place("s", "s", "s", filler)
        return places

    def switch_place(self, name, device, side="d"):
        gate = self.complement(name) if side == DUMP else self.gate(name)
        return Place(side, gate, self.middle(name), device)

    def grid(self):
        # Only sense devices need dummies at their ends, so an end column beside switches is left out
        ends = (self.pattern[0] == "a", self.pattern[-1] == "a")
        return Grid(self.name, self.unit, self.rows, len(self.pattern), self.places(), self.nets,
                    tuple(self.ports[:-1]), end_length=END_LENGTH, ends=ends)

    def instances(self):
        """(instance, role, segment, device) of every device in netlist order: sense devices M1 and up, switches to d
        MS1 and up, switches to dump MD1 and up, dummies D1 and up with no segment"""

        dummies = [(None, device) for device in self.dummies()]
        groups = (("M", "sense", self.sense_devices()), ("MS", "switch", self.switch_parts()),
                  ("MD", "dump", self.dump_parts()), ("D", "dummy", dummies))
        return [(f"{prefix}{index + 1}", role, name, device)
                for prefix, role, parts in groups for index, (name, device) in enumerate(parts)]

    def dummies(self):
        """Every dummy device of the grid and its ring, in a fixed order"""

        grid = self.grid()
        found = []
        for grid_row in range(grid.rows + 2):
            for grid_column in range(grid.columns + 2):
                inside = 0 < grid_row <= grid.rows and 0 < grid_column <= grid.columns
                if inside and not grid.is_dummy(grid.places[(grid_row - 1, grid_column - 1)]):
                    continue
                unit = grid.unit_at(grid_row, grid_column)
                if unit is not None:
                    found.append(unit)
        return found


def strength(width, density):
    """Width times current per square, interpolated in a (width, current per square) table"""

    points = sorted(density)
    if not points[0][0] <= width <= points[-1][0]:
        raise LayoutError(f"width {width:g} um is outside the density table, {points[0][0]:g} to {points[-1][0]:g} um")
    for (low, low_density), (high, high_density) in zip(points, points[1:]):
        if low <= width <= high:
            return width * (low_density + (width - low) / (high - low) * (high_density - low_density))
    raise LayoutError(f"width {width:g} um is not covered by the density table")


def width_for(target, density):
    """Width on Magic's grid whose strength is nearest target, from a table whose strength rises with width"""

    low, high = min(width for width, _ in density), max(width for width, _ in density)
    if not strength(low, density) <= target <= strength(high, density):
        raise LayoutError(f"strength {target:g} is outside the density table")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if strength(middle, density) < target else (low, middle)
    return round(round(low / devices.MAGIC_GRID) * devices.MAGIC_GRID, 3)


def geometric_widths(first, step, count, density=None):
    """Widths of count segments that each add step to the current before them, from a first segment of width
    first, on Magic's grid. Without a density table the current goes with width; with one it goes with
    width times the table's current per square, which rises with width in weak inversion."""

    def grow(width):
        return strength(width, density) if density else width

    base = grow(first) / step
    widths = []
    for index in range(1, count + 1):
        exact = base * ((1 + step) ** index - (1 + step) ** (index - 1))
        widths.append(width_for(exact, density) if density else round(round(exact / devices.MAGIC_GRID)
                                                                      * devices.MAGIC_GRID, 3))
    return tuple(widths)


def base_widths(first, step, parts, density=None):
    """Widths of the base's parts, which together carry 1 / step times the first segment's current"""

    if not density:
        return split_width(first / step, parts)
    return (width_for(strength(first, density) / step / parts, density),) * parts


def split_width(total, parts):
    """total um as parts equal widths on Magic's grid, the remainder spread one grid step at a time"""

    steps = round(total / devices.MAGIC_GRID)
    share, extra = divmod(steps, parts)
    return tuple(round((share + (1 if index < extra else 0)) * devices.MAGIC_GRID, 3) for index in range(parts))


def draw_switched(spec, cache_dir, kit_name=kit.KIT):
    """Layout of the switched array as a klayout.db.Layout whose top cell is spec.name"""

    spec.check(kit_name)
    return draw_grid(spec.grid(), cache_dir, kit_name)
