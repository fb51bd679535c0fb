"""Device group: several members of one unit in one matched array"""

import re
from dataclasses import dataclass

from jerlin import devices, kit
from jerlin.devices import DeviceSpec
from jerlin.layout.draw import LayoutError
from jerlin.layout.grid import (NET_PATTERN, Grid, Place, check_count, check_flag, check_name, check_reach, check_unit,
                                draw_grid)
from jerlin.layout.names import check_clashes, stack_nets

RESERVED_NETS = ("b", "sub")

# Short end dummies: long enough for a thick-oxide gate, and at most the longest L that Magic draws below W = 0.25 um
END_LENGTH = 0.5


@dataclass(frozen=True)
class Member:
    """One device of the group: a whole number of units in parallel between its own drain, gate and source"""

    name: str
    units: int
    drain: str
    gate: str
    source: str

    @property
    def nets(self):
        return (self.drain, self.gate, self.source)


def check_nets(named):
    """Refuse a net that is no lower-case net name or that a port of the cell takes. named: (what, net) pairs"""

    for what, net in named:
        if not isinstance(net, str) or not re.fullmatch(NET_PATTERN, net):
            raise LayoutError(f"{what} net {net!r} is not a lower-case net name")
        if net in RESERVED_NETS:
            raise LayoutError(f"{what} net {net!r} is one of the cell's own ports {RESERVED_NETS}")


def pattern(members, rows, columns):
    """Member of each place (row, column), None where the place is spare.

    members: (name, units) pairs. Places go by their distance from the centre, in pairs that are point-symmetric
    about it, to the members with the fewest units first. An odd member takes the centre place where there is one
    and it is free; otherwise its odd unit takes half of the nearest free pair, and the next odd member the other
    half."""

    centre = ((rows - 1) / 2, (columns - 1) / 2)
    order = sorted(((row, column) for row in range(rows) for column in range(columns)),
                   key=lambda place: ((place[0] - centre[0]) ** 2 + (place[1] - centre[1]) ** 2, place))

    # Pair each place with its mirror image through the centre
    middle = None
    pairs = []
    taken = set()
    for place in order:
        if place in taken:
            continue
        partner = (rows - 1 - place[0], columns - 1 - place[1])
        taken.update((place, partner))
        if partner == place:
            middle = place
        else:
            pairs.append((place, partner))

    # Give out the odd unit first, nearest the centre, then whole pairs
    owner = {place: None for place in order}
    half = None
    for name, units in sorted(members, key=lambda member: member[1]):
        left = units
        if left % 2:
            if middle is not None:
                owner[middle] = name
                middle = None
            elif half is not None:
                owner[half] = name
                half = None
            else:
                first, half = pairs.pop(0)
                owner[first] = name
            left -= 1
        for _ in range(left // 2):
            first, second = pairs.pop(0)
            owner[first] = owner[second] = name
    return owner


@dataclass(frozen=True)
class GroupSpec:
    """Members of one unit on rows by columns, in a ring of dummies whose every terminal is on the net dummy.

    Spare places inside hold dummies too. The dummy net may be a member's net, such as a common source, or a port
    of its own. With short_ends the two end columns hold dummies of one finger and the least of the unit's L and
    end_length()."""

    name: str
    unit: DeviceSpec
    members: tuple
    rows: int
    columns: int
    dummy: str
    short_ends: bool = False

    def check(self, kit_name=kit.KIT):
        """Raise LayoutError or DeviceError for a group that can't be drawn"""

        kit.kit_root(kit_name)
        check_name(self.name)
        check_unit(self.unit)
        check_count("rows", self.rows)
        check_count("columns", self.columns)
        check_flag(f"{self.name}: short_ends", self.short_ends)
        if not isinstance(self.members, (tuple, list)) or not self.members:
            raise LayoutError(f"{self.name}: members must be a list of one Member or more, not {self.members!r}")
        names = []
        for member in self.members:
            if not isinstance(member, Member):
                raise LayoutError(f"{self.name}: member {member!r} is not a Member")
            if not isinstance(member.name, str) or not re.fullmatch(NET_PATTERN, member.name):
                raise LayoutError(f"{self.name}: member name {member.name!r} is not a lower-case identifier")
            check_count(f"units of member {member.name}", member.units)
            names.append(member.name)
        if len(set(names)) != len(names):
            raise LayoutError(f"{self.name}: member names repeat: {names}")

        # Name every net, then refuse a member that would be one more dummy
        check_nets([("dummy", self.dummy)] + [(f"{member.name} {role}", net) for member in self.members
                                              for role, net in zip(("drain", "gate", "source"), member.nets)])
        for member in self.members:
            if set(member.nets) == {self.dummy}:
                raise LayoutError(f"{self.name}: member {member.name} has every terminal on the dummy net "
                                  f"{self.dummy}, so it would be a dummy")
        total = sum(member.units for member in self.members)
        if total > self.rows * self.columns:
            raise LayoutError(f"{self.name}: members add up to {total} units, the group holds "
                              f"{self.rows} x {self.columns} = {self.rows * self.columns}")
        grid = self.grid()
        for unit in grid.units():
            unit.check()
            check_reach(unit, kit_name)
        check_clashes(self.name, self.ports, stack_nets(self.instances()), grid.cells())
        return self

    def instances(self):
        """(instance, unit) of every member unit and every dummy, as the schematic names them"""

        found = [(f"{member.name.upper()}_{index + 1}", self.unit) for member in self.members
                 for index in range(member.units)]
        return found + [(f"D{index + 1}", device) for index, device in enumerate(self.dummies())]

    @property
    def nets(self):
        """Every net of the group, the dummy net first, then sources, gates and drains in member order"""

        found = [self.dummy]
        for role in ("source", "gate", "drain"):
            found += [getattr(member, role) for member in self.members]
        return tuple(dict.fromkeys(found))

    @property
    def ports(self):
        found = [member.drain for member in self.members] + [member.gate for member in self.members]
        found += [member.source for member in self.members] + [self.dummy]
        extra = ["sub"] if self.unit.well else []
        return list(dict.fromkeys(found)) + ["b"] + extra

    @property
    def units(self):
        return sum(member.units for member in self.members)

    def places(self):
        owner = pattern([(member.name, member.units) for member in self.members], self.rows, self.columns)
        members = {member.name: member for member in self.members}
        spare = Place(self.dummy, self.dummy, self.dummy)
        return {place: spare if name is None else Place(*members[name].nets) for place, name in owner.items()}

    def grid(self):
        end = end_length(self.unit) if self.short_ends else None
        return Grid(self.name, self.unit, self.rows, self.columns, self.places(), self.nets,
                    self.nets, dummy=self.dummy, end_length=end)

    def dummies(self):
        """Every dummy unit of the grid and its ring, spare places included, in a fixed order"""

        grid = self.grid()
        found = []
        for grid_row in range(grid.rows + 2):
            for grid_column in range(grid.columns + 2):
                inside = 0 < grid_row <= grid.rows and 0 < grid_column <= grid.columns
                if inside and not grid.is_dummy(grid.places[(grid_row - 1, grid_column - 1)]):
                    continue
                found.append(grid.unit_at(grid_row, grid_column))
        return found


def end_length(unit):
    """L of a short end dummy beside the unit: END_LENGTH, the longest that Magic draws at a narrow W, or the
    unit's own L where that is shorter"""

    longest = devices.NARROW_LONGEST if unit.width < devices.NARROW_WIDTH - 1e-9 else END_LENGTH
    return min(longest, unit.length)


def draw_group(spec, cache_dir, kit_name=kit.KIT):
    """Layout of the group as a klayout.db.Layout whose top cell is spec.name"""

    spec.check(kit_name)
    return draw_grid(spec.grid(), cache_dir, kit_name)
