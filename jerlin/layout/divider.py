"""rppd divider: a string of identical bars with taps, a dummy bar at each end and a p-tap ring"""

import re
from dataclasses import dataclass, field

import klayout.db as db

from jerlin import devices, kit
from jerlin.devices import ResistorSpec
from jerlin.layout.draw import LayoutError, nm, start_layout, snap_down, snap_up
from jerlin.layout.grid import NET_PATTERN, RING_CLEARANCE, check_count, check_name, check_pairs
from jerlin.layout.names import check_clashes

# Metal1 beyond each head for a via, in um
HEAD_EXTENSION = 0.5
LABEL_HEIGHT = 0.4

TOP = "top"
BOTTOM = "bottom"
SUBSTRATE = "b"
RESERVED_NETS = (TOP, BOTTOM, SUBSTRATE)


@dataclass(frozen=True)
class DividerSpec:
    """units identical rppd bars in series from bottom to top, each tap named after the units below it.

    taps: (name, count) pairs, count units counted from the bottom, in rising order. space: poly space
    between bars in um, by default the least, Gat.b."""

    name: str
    unit: ResistorSpec
    units: int
    taps: tuple = field(default_factory=tuple)
    space: float = None

    def check(self, kit_name=kit.KIT):
        """Raise LayoutError, DeviceError or KitError for a divider that can't be drawn"""

        # Refuse another kit, or one that is not installed
        kit.kit_root(kit_name)

        check_name(self.name)
        if not isinstance(self.unit, ResistorSpec):
            raise LayoutError(f"unit must be a ResistorSpec, not {self.unit!r}")
        self.unit.check()
        check_count("units", self.units, least=2)
        devices.check_size("bar space", self.bar_space(kit_name), kit.rule("Gat_b", kit_name), "Gat_b",
                           devices.RESISTOR_KIND)
        check_pairs("taps", self.taps, "(name, count)")
        names = []
        previous = 0
        for tap in self.taps:
            if not isinstance(tap, (tuple, list)) or len(tap) != 2:
                raise LayoutError(f"tap {tap!r} is not a (name, count) pair")
            name, count = tap
            if not re.fullmatch(NET_PATTERN, str(name)) or name in RESERVED_NETS:
                raise LayoutError(f"tap name {name!r} must be lower-case and not one of {RESERVED_NETS}")
            if not isinstance(count, int) or isinstance(count, bool):
                raise LayoutError(f"tap {name} must sit after a whole number of units, not {count!r}")
            if not 0 < count < self.units:
                raise LayoutError(f"tap {name} at {count!r} units lies outside the string of {self.units} units; "
                                  f"a tap sits after 1 to {self.units - 1} units")
            if count <= previous:
                raise LayoutError(f"taps out of order: {name} at {count} units comes after a tap at {previous}")
            names.append(name)
            previous = count
        if len(set(names)) != len(names):
            raise LayoutError(f"tap names repeat: {names}")

        # Keep the taps clear of the nodes that no tap names
        tapped = {count for _, count in self.taps}
        made = {inner_node(count): f"the inner node above bar {count}" for count in range(1, self.units)
                if count not in tapped}
        check_clashes(self.name, self.ports, made, {self.bar_cell: "the cell of its bar"})
        return self

    def bar_space(self, kit_name=kit.KIT):
        return kit.rule("Gat_b", kit_name) if self.space is None else self.space

    @property
    def ports(self):
        return [TOP, *(name for name, _ in self.taps), BOTTOM, SUBSTRATE]

    @property
    def bar_cell(self):
        return f"{self.name}_{self.unit.name}"

    def node(self, count):
        """Net after count units from the bottom"""

        if count == 0:
            return BOTTOM
        if count == self.units:
            return TOP
        return dict((value, name) for name, value in self.taps).get(count, inner_node(count))

    @property
    def ratios(self):
        """Nominal ratio of each tap, its units over all units"""

        return {name: count / self.units for name, count in self.taps}


def inner_node(count):
    """Net after count units that no tap names"""

    return f"n{count}"


def head_boxes(layout, cell):
    """Bottom and top head Metal1 of a bar, and its pSD and SalBlock boxes"""

    def region(name):
        layer, datatype = kit.LAYERS[name]
        return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    metal = sorted((polygon.bbox() for polygon in region("Metal1").each()), key=lambda box: box.bottom)
    if len(metal) != 2:
        raise LayoutError(f"{cell.name}: found {len(metal)} head Metal1 shapes, expected 2")
    for name in ("pSD", "SalBlock", "PolyRes"):
        if region(name).is_empty():
            raise LayoutError(f"{cell.name} has no {name}")
    return metal[0], metal[1], region("pSD").bbox(), region("SalBlock").bbox()


def draw_divider(spec, cache_dir, kit_name=kit.KIT):
    """Layout of the divider as a klayout.db.Layout whose top cell is spec.name"""

    spec.check(kit_name)
    layout, top, canvas, rules = start_layout(spec.name, kit_name)
    bar = devices.copy_cell(layout, spec.unit, cache_dir, kit_name, cell_name=spec.bar_cell)
    bottom_head, top_head, implant, block = head_boxes(layout, bar)

    # Place the bars, a dummy first and last
    pitch = nm(spec.unit.width + spec.bar_space(kit_name))
    bars = spec.units + 2
    xs = [index * pitch for index in range(bars)]
    for x in xs:
        top.insert(db.CellInstArray(bar.cell_index(), db.Trans(db.Point(x, 0))))

    # Cover the row with one pSD, SalBlock and EXTBlock. Magic writes no EXTBlock, and its pSD already
    # encloses the poly by the Rppd.d margin that EXTBlock needs.
    for name, box in (("pSD", implant), ("EXTBlock", implant), ("SalBlock", block)):
        canvas.box(name, box.left, box.bottom, xs[-1] + box.right, box.top)
    extension = nm(HEAD_EXTENSION)

    # Lengthen every head outward, so that each holds a via and all bars see the same metal
    heads = {}
    for index, x in enumerate(xs):
        low = db.Box(x + bottom_head.left, bottom_head.bottom - extension, x + bottom_head.right, bottom_head.top)
        high = db.Box(x + top_head.left, top_head.bottom, x + top_head.right, top_head.top + extension)
        heads[(index, "bottom")] = low
        heads[(index, "top")] = high
        for box in (low, high):
            canvas.box("Metal1", box.left, box.bottom, box.right, box.top)

    # Join unit j to unit j + 1 at the top for odd j and at the bottom for even j
    def side(count):
        return "top" if count % 2 else "bottom"

    nodes = {0: heads[(1, "bottom")], spec.units: heads[(spec.units, side(spec.units))]}
    for count in range(1, spec.units):
        left, right = heads[(count, side(count))], heads[(count + 1, side(count))]
        strap = db.Box(left.left, left.bottom, right.right, left.top)
        canvas.box("Metal1", strap.left, strap.bottom, strap.right, strap.top)
        nodes[count] = strap

    # Ring round all, its clearance keeping its pSD EXTB.c away from the EXTBlock
    inner = top.bbox()
    clearance = nm(RING_CLEARANCE)
    x0, y0 = inner.left - clearance, inner.bottom - clearance
    x1, y1 = inner.right + clearance, inner.top + clearance
    ring = canvas.ring(x0, y0, x1, y1, "pSD")
    canvas.label("Metal1", SUBSTRATE, ring[0], y0, x0, y1)

    # Tie both heads of each dummy to the ring
    for index, edge in ((0, x0), (bars - 1, x1)):
        for end in ("bottom", "top"):
            head = heads[(index, end)]
            canvas.box("Metal1", min(edge, head.left), head.bottom, max(edge, head.right), head.top)

    # Lift each port node through Via1 to a labelled Metal2 pad on its head's extension
    length = rules.length_for_area(rules.wire, rules.metal_area)
    for count, box in nodes.items():
        net = spec.node(count)
        if net not in spec.ports:
            continue
        upward = box.top > 0
        x = snap_down(box.center().x)
        y = box.top - extension // 2 if upward else box.bottom + extension // 2
        y = snap_down(y)
        canvas.square("Via1", x, y, rules.via1)
        half = rules.wire // 2
        y_low, y_high = (y - rules.reach, y - rules.reach + length) if upward else (y + rules.reach - length,
                                                                                     y + rules.reach)
        canvas.box("Metal2", x - half, snap_down(y_low), x - half + rules.wire, snap_up(y_high))
        label_low = snap_down(y_low) if upward else snap_up(y_high) - nm(LABEL_HEIGHT)
        canvas.label("Metal2", net, x - half, label_low, x - half + rules.wire, label_low + nm(LABEL_HEIGHT))
    return layout
