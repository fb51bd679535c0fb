"""Unit-device array with dummies and guard ring"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from jerlin import devices, kit
from jerlin.devices import DeviceSpec

# Design choices in um; every rule value comes from the kit's rule table
DEVICE_GAP = 1.4
ROW_GAP = 0.6
TAP_WIDTH = 0.36
IMPLANT_MARGIN = 0.1
COLLECTOR_WIDTH = 0.4
COLLECTOR_PITCH = 0.8
RING_WIDTH = 0.6
RING_CLEARANCE = 1.0
WELL_MARGIN = 0.4
CONTACT_PITCH = 0.5
LABEL_HEIGHT = 0.4
RESERVED_NETS = ("g", "s", "b", "sub")
DBU = 0.001

# Activ of a Magic unit beyond its gates: ends and the shared strips between fingers, at the narrowest W
ACTIV_ENDS = 0.74
ACTIV_BETWEEN = 0.44


class ArrayError(ValueError):
    """An array that can't be drawn as asked"""


def nm(value):
    """A length in um as whole database units"""

    return int(round(value / DBU))


def snap_up(value):
    """Round database units up onto the manufacturing grid"""

    step = nm(kit.GRID)
    return -(-value // step) * step


def snap_down(value):
    """Round database units down onto the manufacturing grid"""

    step = nm(kit.GRID)
    return value // step * step


def latch_up_rule(unit):
    """Name of the kit's latch-up distance rule for the unit's kind: LU_a for PMOS, LU_b for NMOS"""

    return "LU_a" if unit.well else "LU_b"


def longest_activ(unit, kit_name=kit.KIT):
    """Widest unit Activ, in um, whose centre stays within the latch-up distance of the tap strips beside it"""

    # A PMOS unit's cell reaches NW.c beyond its Activ; an NMOS unit's cell ends at its Activ
    margin = (DEVICE_GAP - TAP_WIDTH) / 2 + (kit.rule("NW_c", kit_name) if unit.well else 0.0)
    return 2 * (kit.rule(latch_up_rule(unit), kit_name) - margin)


def longest_length(unit, kit_name=kit.KIT):
    """Longest L on Magic's grid for the unit's kind and fingers"""

    room = longest_activ(unit, kit_name) - ACTIV_ENDS - (unit.fingers - 1) * ACTIV_BETWEEN
    steps = math.floor(room / unit.fingers / devices.MAGIC_GRID + 1e-6)
    return round(steps * devices.MAGIC_GRID, 3)


def predicted_activ(unit):
    """Activ width of a Magic unit in um, at or above what Magic draws"""

    return unit.fingers * unit.length + ACTIV_ENDS + (unit.fingers - 1) * ACTIV_BETWEEN


@dataclass(frozen=True)
class ArraySpec:
    """rows by columns of one unit, each unit on the drain net of its segment"""

    name: str
    unit: DeviceSpec
    rows: int
    columns: int
    segments: tuple = field(default_factory=tuple)

    def check(self, kit_name=kit.KIT):
        """Raise ArrayError or DeviceError for an array that can't be drawn"""

        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", str(self.name)):
            raise ArrayError(f"cell name {self.name!r} is not a plain identifier")
        if not isinstance(self.unit, DeviceSpec):
            raise ArrayError(f"unit must be a DeviceSpec, not {self.unit!r}")
        self.unit.check()
        for label, value in (("rows", self.rows), ("columns", self.columns)):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ArrayError(f"{label} must be a whole number of 1 or more, not {value!r}")
        if not self.segments:
            raise ArrayError("the segment list is empty")
        names = []
        for segment in self.segments:
            if not isinstance(segment, (tuple, list)) or len(segment) != 2:
                raise ArrayError(f"segment {segment!r} is not a (name, units) pair")
            name, units = segment
            if not re.fullmatch(r"[a-z][a-z0-9_]*", str(name)) or name in RESERVED_NETS:
                raise ArrayError(f"segment name {name!r} must be lower-case and not one of {RESERVED_NETS}")
            if not isinstance(units, int) or isinstance(units, bool) or units < 1:
                raise ArrayError(f"segment {name} needs a whole number of units, not {units!r}")
            names.append(name)
        if len(set(names)) != len(names):
            raise ArrayError(f"segment names repeat: {names}")
        total = sum(units for _, units in self.segments)
        if total != self.rows * self.columns:
            raise ArrayError(f"segments add up to {total} units, the array holds "
                             f"{self.rows} x {self.columns} = {self.rows * self.columns}")

        # Refuse units too long for the tap strips on either side
        if predicted_activ(self.unit) > longest_activ(self.unit, kit_name) + 1e-9:
            rule = latch_up_rule(self.unit)
            tie = "an n-tap" if self.unit.well else "a p-tap"
            raise ArrayError(
                f"{self.unit.name}: {rule.replace('_', '.')} allows Activ at most {kit.rule(rule, kit_name):g} um "
                f"from {tie}, so a unit of {self.unit.fingers} finger(s) may be at most "
                f"L = {longest_length(self.unit, kit_name):.2f} um long here")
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
        return 2 * (self.columns + 2) + 2 * self.rows

    @property
    def unit_cell(self):
        """Name of the unit's cell inside the array, never the array's own"""

        return f"{self.name}_{self.unit.name}"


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


@dataclass(frozen=True)
class Rules:
    """Wiring sizes in database units, from the kit's rule table by name"""

    contact: int
    metal1_width: int
    metal1_space: int
    metal1_area: int
    riser: int
    wire: int
    metal_space: int
    metal_area: int
    track_pitch: int
    via1: int
    via2: int
    reach: int

    @classmethod
    def read(cls, kit_name=kit.KIT):
        def rule(name):
            return nm(kit.rule(name, kit_name))

        def area(name):
            return int(round(kit.rule(name, kit_name) / DBU / DBU))

        via1, via2 = rule("V1_a"), rule("Vn_a")
        end = max(rule("V1_c1"), rule("Mn_c1"), rule("Vn_c1"))
        wire = snap_up(max(rule("Mn_a"), via1 + 2 * rule("Mn_c"), via2 + 2 * rule("Vn_c")))
        return cls(
            contact=rule("Cnt_a"),
            metal1_width=rule("M1_a"),
            metal1_space=rule("M1_b"),
            metal1_area=area("M1_d"),
            riser=snap_up(max(rule("M1_a"), via1 + 2 * rule("V1_c"))),
            wire=wire,
            metal_space=rule("Mn_b"),
            metal_area=area("Mn_d"),
            track_pitch=snap_up(wire + rule("Mn_b")),
            via1=via1,
            via2=via2,
            reach=max(via1, via2) // 2 + end)

    def length_for_area(self, width, area):
        """Shortest length on the grid, with one step to spare, that gives a piece of this width its area"""

        return snap_up(-(-area // width)) + nm(kit.GRID)


class Canvas:
    """Boxes in database units on the kit's layers of one cell"""

    def __init__(self, layout, cell, rules):
        self.layout = layout
        self.cell = cell
        self.rules = rules

    def layer(self, name):
        layer, datatype = kit.LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x0, y0, x1, y1):
        grid = nm(kit.GRID)
        values = (x0, y0, x1, y1)
        if any(not isinstance(value, int) or value % grid for value in values):
            raise ArrayError(f"{name} box {values} is off the {kit.GRID} um grid")
        self.cell.shapes(self.layer(name)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def put(self, name, box, x, y):
        """A box of a unit's own frame, placed with that unit at (x, y)"""

        self.box(name, box.left + x, box.bottom + y, box.right + x, box.top + y)

    def square(self, name, x, y, size):
        """A via or contact of the kit's one size, centred on a grid point"""

        half = size // 2
        self.box(name, x - half, y - half, x - half + size, y - half + size)

    def label(self, metal, text, x0, y0, x1, y1):
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        centre = db.Point(snap_down((x0 + x1) // 2), snap_down((y0 + y1) // 2))
        for layer in (f"{metal}.pin", f"{metal}.text"):
            self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(centre)))

    def contacts(self, start, stop, fixed, horizontal):
        """Row or column of contacts centred between start and stop, at fixed across"""

        size, pitch = self.rules.contact, nm(CONTACT_PITCH)
        count = (stop - start - size) // pitch + 1
        if count < 1:
            raise ArrayError(f"no room for a contact between {start} and {stop} nm")
        first = start + snap_down((stop - start - (count - 1) * pitch - size) // 2) + size // 2
        for index in range(count):
            position = first + index * pitch
            x, y = (position, fixed) if horizontal else (fixed, position)
            self.square("Cont", x, y, size)

    def tap(self, x, y0, y1, implant):
        """Vertical tap strip of Activ, implant, contacts and Metal1 centred on x"""

        half, margin = nm(TAP_WIDTH) // 2, nm(IMPLANT_MARGIN)
        self.box("Activ", x - half, y0, x + half, y1)
        self.box("Metal1", x - half, y0, x + half, y1)
        if implant:
            self.box(implant, x - half - margin, y0 - margin, x + half + margin, y1 + margin)
        self.contacts(y0 + margin, y1 - margin, x, horizontal=False)

    def ring(self, x0, y0, x1, y1, implant):
        """Tap ring of Activ, implant, contacts and Metal1; inner edge at (x0, y0, x1, y1)"""

        width, margin = nm(RING_WIDTH), nm(IMPLANT_MARGIN)
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
        for side in sides:
            self.box("Activ", *side)
            self.box("Metal1", *side)
            if implant:
                self.box(implant, side[0] - margin, side[1] - margin, side[2] + margin, side[3] + margin)

        # Place contacts along each side, clear of the corners
        middle = width // 2
        self.contacts(x0, x1, y0 - middle, horizontal=True)
        self.contacts(x0, x1, y1 + middle, horizontal=True)
        self.contacts(y0, y1, x0 - middle, horizontal=False)
        self.contacts(y0, y1, x1 + middle, horizontal=False)
        return outer


@dataclass
class Strip:
    """One source or drain strip of a unit, in the unit's own frame"""

    role: str
    metal1: db.Box
    metal2: db.Box

    @property
    def via_x(self):
        return self.metal2.left + self.metal2.width() // 2 // nm(kit.GRID) * nm(kit.GRID)


class UnitPlan:
    """Wiring of one unit in its own frame, sized from the kit's rules and the unit's terminals"""

    def __init__(self, terminals, rules, tracks):
        self.rules = rules
        self.bbox = terminals.bbox
        self.gates = terminals.gates
        drains = {(box.left, box.bottom) for box in terminals.drains}
        strips = sorted(terminals.drains + terminals.sources, key=lambda box: box.left)
        self.strips = [Strip("d" if (box.left, box.bottom) in drains else "s", box, cover)
                       for box, cover in zip(strips, terminals.metal2)]

        # Lengthen short strips down to the Metal1 area rule
        self.metal1 = []
        for strip in self.strips:
            width = strip.metal1.width()
            need = rules.length_for_area(width, rules.metal1_area)
            bottom = min(strip.metal1.bottom, strip.metal1.top - need)
            self.metal1.append(db.Box(strip.metal1.left, bottom, strip.metal1.right, strip.metal1.top))

        # Gate: a bar over the gate strips, held M1.b above the strips between fingers
        strip_top = max(box.top for box in self.metal1)
        gate_bottom = max(min(box.bottom for box in self.gates), strip_top + rules.metal1_space)
        gate_top = max(max(box.top for box in self.gates), gate_bottom + rules.metal1_width)
        self.gate_bar = db.Box(self.gates[0].left, gate_bottom, self.gates[-1].right, gate_top)

        # Lift it on a Metal1 riser to Via1 clear of the strips' Metal2, and a Metal2 pad up to the track
        middle = self.gate_bar.center().x
        gate = min(self.gates, key=lambda box: abs(box.center().x - middle))
        self.gate_x = snap_down(gate.center().x)
        metal2_top = max(strip.metal2.top for strip in self.strips)
        self.via1_y = snap_up(max(gate_bottom + rules.reach, metal2_top + rules.metal_space + rules.reach))
        riser_top = self.via1_y + rules.reach
        bar_area = self.gate_bar.width() * self.gate_bar.height()
        riser_need = -(-(rules.metal1_area - bar_area) // rules.riser) if bar_area < rules.metal1_area else 0
        riser_top = max(riser_top, snap_up(gate_top + riser_need) + nm(kit.GRID))
        half = rules.riser // 2
        self.riser = db.Box(self.gate_x - half, gate_bottom, self.gate_x - half + rules.riser, riser_top)
        pad_length = rules.length_for_area(rules.wire, rules.metal_area)
        self.gate_track = snap_up(self.via1_y - rules.reach + pad_length - rules.reach)
        self.pad = self._wire(self.gate_x, self.via1_y - rules.reach, self.gate_track + rules.reach)

        # Source and drain tracks run across the strips' Metal2 from its top down, and below it where W is small
        self.track_zero = snap_down(metal2_top - rules.reach)
        self.tracks = tracks
        self.lowest_metal2 = min(self.stub(strip, tracks - 1).bottom for strip in self.strips)
        self.lowest_metal1 = min(box.bottom for box in self.metal1)

        # Row pitch: the pad and riser of one row clear the stubs and strips of the row above
        needs = [
            self.bbox.height() + nm(ROW_GAP),
            self.pad.top + rules.metal_space - self.lowest_metal2,
            self.riser.top + rules.metal1_space - self.lowest_metal1,
            self.gate_track + rules.track_pitch - self.track(tracks - 1),
        ]
        self.pitch_y = snap_up(max(needs))

    def track(self, index):
        return self.track_zero - index * self.rules.track_pitch

    def _wire(self, x, y0, y1):
        half = self.rules.wire // 2
        return db.Box(x - half, y0, x - half + self.rules.wire, y1)

    def stub(self, strip, index):
        """Metal2 from a strip's own Metal2 down to its track, long enough for the area rule"""

        length = self.rules.length_for_area(self.rules.wire, self.rules.metal_area)
        bottom = min(self.track(index) - self.rules.reach, strip.metal2.top - length, strip.metal2.bottom)
        return self._wire(strip.via_x, bottom, strip.metal2.top)

    def dummy_tie(self):
        """Metal1 that joins a dummy's gates to the source strip nearest them"""

        sources = [strip for strip in self.strips if strip.role == "s"]
        middle = self.gate_bar.center().x
        source = min(sources, key=lambda strip: abs(strip.metal1.center().x - middle)).metal1

        # Widen the rise to the gate strips beside it, which would leave a notch under the bar
        left = max((gate.right for gate in self.gates if gate.right <= source.left), default=source.left)
        right = min((gate.left for gate in self.gates if gate.left >= source.right), default=source.right)
        rise = db.Box(left, source.top, right, self.gate_bar.top)
        bar = db.Box(min(source.left, self.gate_bar.left), self.gate_bar.bottom,
                     max(source.right, self.gate_bar.right), self.gate_bar.top)
        return [rise, bar]


def draw_array(spec, cache_dir, kit_name=kit.KIT):
    """Layout of the array as a klayout.db.Layout whose top cell is spec.name"""

    spec.check(kit_name)
    rules = Rules.read(kit_name)
    layout = db.Layout()
    layout.dbu = DBU
    unit_cell, unit = devices.load(layout, spec.unit, cache_dir, kit_name, cell_name=spec.unit_cell)
    top = layout.create_cell(spec.name)
    canvas = Canvas(layout, top, rules)
    owner = assign(spec)

    # Tracks of each grid row: the source first, then the row's segments in spec order
    order = [name for name, _ in spec.segments]
    row_tracks = [["s"]]
    for row in range(spec.rows):
        row_tracks.append(["s"] + sorted({owner[(row, column)] for column in range(spec.columns)}, key=order.index))
    row_tracks.append(["s"])
    plan = UnitPlan(unit, rules, max(len(nets) for nets in row_tracks))
    pitch_x = plan.bbox.width() + nm(DEVICE_GAP)
    pitch_y = plan.pitch_y
    grid_rows = spec.rows + 2
    grid_columns = spec.columns + 2

    # Place units
    for grid_row in range(grid_rows):
        for grid_column in range(grid_columns):
            top.insert(db.CellInstArray(unit_cell.cell_index(),
                                        db.Trans(db.Point(grid_column * pitch_x, grid_row * pitch_y))))

    # Wire each unit to the tracks of its row; dummies put everything on the source
    vias = {}
    for grid_row, nets in enumerate(row_tracks):
        for grid_column in range(grid_columns):
            x, y = grid_column * pitch_x, grid_row * pitch_y
            active = 0 < grid_row < grid_rows - 1 and 0 < grid_column < grid_columns - 1
            drain_net = owner[(grid_row - 1, grid_column - 1)] if active else "s"
            for box in plan.metal1:
                canvas.put("Metal1", box, x, y)
            for strip in plan.strips:
                index = nets.index(drain_net if strip.role == "d" else "s")
                canvas.put("Metal2", plan.stub(strip, index), x, y)
                canvas.square("Via2", x + strip.via_x, y + plan.track(index), rules.via2)
                vias.setdefault((grid_row, nets[index]), []).append(x + strip.via_x)
            if not active:
                for box in plan.dummy_tie():
                    canvas.put("Metal1", box, x, y)
                continue

            # Lift the gate through Via1 and Via2 onto the gate track
            canvas.put("Metal1", plan.gate_bar, x, y)
            canvas.put("Metal1", plan.riser, x, y)
            canvas.square("Via1", x + plan.gate_x, y + plan.via1_y, rules.via1)
            canvas.put("Metal2", plan.pad, x, y)
            canvas.square("Via2", x + plan.gate_x, y + plan.gate_track, rules.via2)
            vias.setdefault((grid_row, "g"), []).append(x + plan.gate_x)

    # Collectors to the right of the dummy column: source, gate, then segments
    collector_nets = ["s", "g"] + order
    first = snap_up((grid_columns - 1) * pitch_x + plan.bbox.right + nm(RING_CLEARANCE))
    collector_x = {net: first + index * nm(COLLECTOR_PITCH) for index, net in enumerate(collector_nets)}
    reach = {net: [] for net in collector_nets}

    # Run Metal3 tracks from each row's first via to its collector
    for (grid_row, net), xs in sorted(vias.items()):
        level = grid_row * pitch_y + (plan.gate_track if net == "g" else plan.track(row_tracks[grid_row].index(net)))
        half = rules.wire // 2
        canvas.box("Metal3", min(xs) - rules.reach, level - half,
                   collector_x[net] + rules.reach, level - half + rules.wire)
        canvas.square("Via2", collector_x[net], level, rules.via2)
        reach[net].append(level)

    # Draw collectors and label them at their foot
    width = nm(COLLECTOR_WIDTH)
    length = max(rules.length_for_area(width, rules.metal_area), nm(LABEL_HEIGHT))
    for net in collector_nets:
        low = min(reach[net]) - rules.reach
        high = max(max(reach[net]) + rules.reach, low + length)
        x0 = collector_x[net] - width // 2
        canvas.box("Metal2", x0, low, x0 + width, high)
        port = net if net in ("s", "g") else f"d_{net}"
        canvas.label("Metal2", port, x0, low, x0 + width, low + nm(LABEL_HEIGHT))

    # Tap strips between unit columns keep every channel near a substrate or well tie
    implant = None if spec.unit.well else "pSD"
    tap_low = plan.bbox.bottom
    tap_high = (grid_rows - 1) * pitch_y + plan.bbox.top
    taps = [grid_column * pitch_x + plan.bbox.right + nm(DEVICE_GAP) // 2 for grid_column in range(grid_columns - 1)]
    for x in taps:
        canvas.tap(x, tap_low, tap_high, implant)

    # Guard rings around all
    inner = top.bbox()
    clearance = nm(RING_CLEARANCE)
    x0, y0 = inner.left - clearance, inner.bottom - clearance
    x1, y1 = inner.right + clearance, inner.top + clearance
    half = nm(TAP_WIDTH) // 2
    for x in taps:
        canvas.box("Metal1", x - half, y0, x + half, tap_low)
        canvas.box("Metal1", x - half, tap_high, x + half, y1)
    width = nm(RING_WIDTH)
    if spec.unit.well:
        well_ring = canvas.ring(x0, y0, x1, y1, None)
        canvas.label("Metal1", "b", well_ring[0], y0, x0, y1)
        margin = nm(WELL_MARGIN)
        well = (well_ring[0] - margin, well_ring[1] - margin, well_ring[2] + margin, well_ring[3] + margin)
        canvas.box("NWell", *well)
        x0, y0, x1, y1 = well[0] - clearance, well[1] - clearance, well[2] + clearance, well[3] + clearance
    outer = canvas.ring(x0, y0, x1, y1, "pSD")
    substrate = "sub" if spec.unit.well else "b"
    canvas.label("Metal1", substrate, outer[0], y0, x0, y1)
    return layout


def write_gds(layout, path):
    """Write GDS with no timestamps, so that a rebuild gives the same bytes"""

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return path
