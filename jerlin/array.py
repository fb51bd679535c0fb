"""Unit-device array with dummies and guard ring"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from jerlin import devices, kit
from jerlin.devices import DeviceError, DeviceSpec

DEVICE_GAP = 1.4
ROW_GAP = 0.6
TAP_WIDTH = 0.36
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
COLUMN_WIDTH = 0.3
COLLECTOR_WIDTH = 0.4
COLLECTOR_PITCH = 0.8
RING_WIDTH = 0.6
RING_CLEARANCE = 1.0
CONTACT_PITCH = 0.5
RESERVED_NETS = ("g", "s", "b", "sub")


class ArrayError(ValueError):
    """An array that can't be drawn as asked"""


@dataclass(frozen=True)
class ArraySpec:
    """rows by columns of one unit, each unit on the drain net of its segment"""

    name: str
    unit: DeviceSpec
    rows: int
    columns: int
    segments: tuple = field(default_factory=tuple)

    def check(self):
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


def _box(x0, y0, x1, y1, dbu):
    return db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))


class _Canvas:
    """Shapes in um on the kit's layers of one cell"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def layer(self, name):
        layer, datatype = kit.LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(_box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), self.dbu))

    def via(self, name, x, y):
        half = kit.VIA_SIZE / 2
        self.box(name, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y, x0, y0, x1, y1):
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        for layer in (f"{metal}.pin", f"{metal}.text"):
            self.cell.shapes(self.layer(layer)).insert(db.Text(text, round(x / self.dbu), round(y / self.dbu)))

    def contacts(self, start, stop, fixed, horizontal):
        """Row or column of contacts centred between start and stop, at fixed across"""

        half = kit.CONTACT_SIZE / 2
        count = int((stop - start - 2 * half) // CONTACT_PITCH) + 1
        first = (start + stop) / 2 - (count - 1) * CONTACT_PITCH / 2
        for index in range(count):
            position = first + index * CONTACT_PITCH
            x, y = (position, fixed) if horizontal else (fixed, position)
            self.box("Cont", x - half, y - half, x + half, y + half)

    def tap(self, x, y0, y1, implant):
        """Vertical tap strip of Activ, implant, contacts and Metal1 centred on x"""

        half = TAP_WIDTH / 2
        self.box("Activ", x - half, y0, x + half, y1)
        self.box("Metal1", x - half, y0, x + half, y1)
        if implant:
            self.box(implant, x - half - 0.1, y0 - 0.1, x + half + 0.1, y1 + 0.1)
        self.contacts(y0 + 0.1, y1 - 0.1, x, horizontal=False)

    def ring(self, x0, y0, x1, y1, implant):
        """Tap ring of Activ, implant, contacts and Metal1; inner edge at (x0, y0, x1, y1)"""

        width = RING_WIDTH
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
        for side in sides:
            self.box("Activ", *side)
            self.box("Metal1", *side)
            if implant:
                self.box(implant, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)

        # Place contacts along each side, clear of the corners
        middle = width / 2
        self.contacts(x0, x1, y0 - middle, horizontal=True)
        self.contacts(x0, x1, y1 + middle, horizontal=True)
        self.contacts(y0, y1, x0 - middle, horizontal=False)
        self.contacts(y0, y1, x1 + middle, horizontal=False)
        return outer


def _centre(box, dbu):
    return (box.left + box.right) / 2 * dbu


def draw_array(spec, cache_dir, kit_name=kit.KIT):
    """Layout of the array as a klayout.db.Layout whose top cell is spec.name"""

    spec.check()
    layout = db.Layout()
    layout.dbu = 0.001
    unit_cell, unit = devices.load(layout, spec.unit, cache_dir, kit_name)
    top = layout.create_cell(spec.name)
    canvas = _Canvas(layout, top)
    dbu = layout.dbu
    owner = assign(spec)

    # Unit outline and terminals in um
    left, bottom, right, upper = (value * dbu for value in (unit.bbox.left, unit.bbox.bottom,
                                                            unit.bbox.right, unit.bbox.top))
    drains = [_centre(strip, dbu) for strip in unit.drains]
    sources = [_centre(strip, dbu) for strip in unit.sources]
    strip_bottom = min(strip.bottom for strip in unit.drains + unit.sources) * dbu
    strip_top = max(strip.top for strip in unit.drains + unit.sources) * dbu
    gate_bottom = unit.gates[0].bottom * dbu
    gate_top = unit.gates[0].top * dbu
    gate_x = _centre(unit.gates[0], dbu)
    metal2_bottom = strip_bottom - 0.05

    # Size the pitches: one track for the gate and one for each segment in the row
    rows_segments = [sorted({owner[(row, column)] for column in range(spec.columns)},
                            key=[name for name, _ in spec.segments].index) for row in range(spec.rows)]
    tracks = 1 + max(len(names) for names in rows_segments)
    pitch_x = round((right - left) + DEVICE_GAP, 3)
    pitch_y = round(max(upper - bottom + ROW_GAP, (tracks + 1) * TRACK_PITCH), 3)
    grid_rows = spec.rows + 2
    grid_columns = spec.columns + 2

    def origin(grid_row, grid_column):
        return grid_column * pitch_x, grid_row * pitch_y

    def track_y(grid_row, index):
        return grid_row * pitch_y + metal2_bottom + TRACK_WIDTH / 2 + index * TRACK_PITCH

    # Place units
    for grid_row in range(grid_rows):
        for grid_column in range(grid_columns):
            x, y = origin(grid_row, grid_column)
            top.insert(db.CellInstArray(unit_cell.cell_index(),
                                        db.Trans(db.Point(round(x / dbu), round(y / dbu)))))

    # Tie each dummy off: all strips joined below, gate to the first source
    for grid_row in range(grid_rows):
        for grid_column in range(grid_columns):
            if 0 < grid_row < grid_rows - 1 and 0 < grid_column < grid_columns - 1:
                continue
            x, y = origin(grid_row, grid_column)
            strips = unit.drains + unit.sources
            canvas.box("Metal1", x + min(s.left for s in strips) * dbu, y + strip_bottom - 0.3,
                       x + max(s.right for s in strips) * dbu, y + strip_bottom + 0.1)
            first = min(unit.sources, key=lambda s: abs(_centre(s, dbu) - gate_x))
            canvas.box("Metal1", x + first.left * dbu, y + strip_top - 0.1, x + first.right * dbu, y + gate_top)
            canvas.box("Metal1", x + min(first.left * dbu, unit.gates[-1].right * dbu - 0.1), y + gate_bottom,
                       x + max(first.right * dbu, unit.gates[0].left * dbu + 0.1), y + gate_top)
            for gate in unit.gates[1:]:
                canvas.box("Metal1", x + unit.gates[0].left * dbu, y + gate_bottom, x + gate.right * dbu, y + gate_top)

    # Join the gate strips of each active unit
    for grid_row in range(1, grid_rows - 1):
        for grid_column in range(1, grid_columns - 1):
            x, y = origin(grid_row, grid_column)
            canvas.box("Metal1", x + unit.gates[0].left * dbu, y + gate_bottom,
                       x + unit.gates[-1].right * dbu, y + gate_top)

    # Run source columns from the bottom row to the bus above the top row
    bus_y = (grid_rows - 1) * pitch_y + upper + 2 * TRACK_PITCH
    bus_half = TRACK_WIDTH / 2 + 0.05
    for grid_column in range(grid_columns):
        x, _ = origin(0, grid_column)
        for centre in sources:
            canvas.box("Metal2", x + centre - COLUMN_WIDTH / 2, metal2_bottom,
                       x + centre + COLUMN_WIDTH / 2, bus_y + bus_half)
            canvas.via("Via2", x + centre, bus_y)

    # Collectors to the right of the dummy column: gate first, then segments
    nets = ["g"] + [name for name, _ in spec.segments]
    collector_first = (grid_columns - 1) * pitch_x + right + RING_CLEARANCE
    collector_x = {net: collector_first + index * COLLECTOR_PITCH for index, net in enumerate(nets)}
    reach = {net: [] for net in nets}

    # Wire drains and gates of each active row onto its tracks
    for row in range(spec.rows):
        grid_row = row + 1
        names = rows_segments[row]
        track_of = {name: index for index, name in enumerate(names)}
        track_of["g"] = len(names)
        first_x = {}
        for column in range(spec.columns):
            x, y = origin(grid_row, column + 1)
            name = owner[(row, column)]
            level = track_y(grid_row, track_of[name])
            for centre in drains:
                canvas.box("Metal2", x + centre - COLUMN_WIDTH / 2, y + metal2_bottom,
                           x + centre + COLUMN_WIDTH / 2, max(level + 0.2, y + strip_top + 0.05))
                canvas.via("Via2", x + centre, level)
                first_x.setdefault(name, x + centre)

            # Lift the gate through Via1 and Via2 onto the gate track
            gate_level = track_y(grid_row, track_of["g"])
            canvas.box("Metal1", x + gate_x - 0.2, y + gate_bottom, x + gate_x + 0.2, y + gate_bottom + 0.3)
            canvas.via("Via1", x + gate_x, y + gate_bottom + 0.15)
            pad_low = min(gate_level - 0.2, y + gate_bottom)
            canvas.box("Metal2", x + gate_x - 0.15, pad_low,
                       x + gate_x + 0.15, max(gate_level + 0.2, y + gate_bottom + 0.3, pad_low + 0.6))
            canvas.via("Via2", x + gate_x, gate_level)
            first_x.setdefault("g", x + gate_x)

        for name, index in track_of.items():
            level = track_y(grid_row, index)
            canvas.box("Metal3", first_x[name] - 0.2, level - TRACK_WIDTH / 2,
                       collector_x[name] + COLLECTOR_WIDTH / 2, level + TRACK_WIDTH / 2)
            canvas.via("Via2", collector_x[name], level)
            reach[name].append(level)

    # Draw collectors and label them
    for net in nets:
        low, high = min(reach[net]) - 0.3, max(reach[net]) + 0.3
        x = collector_x[net]
        canvas.box("Metal2", x - COLLECTOR_WIDTH / 2, low, x + COLLECTOR_WIDTH / 2, high)
        port = "g" if net == "g" else f"d_{net}"
        canvas.label("Metal2", port, x, low + 0.2, x - COLLECTOR_WIDTH / 2, low, x + COLLECTOR_WIDTH / 2, low + 0.4)

    # Source bus from the first column to its pad past the collectors
    source_x = collector_first + len(nets) * COLLECTOR_PITCH
    canvas.box("Metal3", sources[0] - 0.3, bus_y - bus_half, source_x + COLLECTOR_WIDTH / 2, bus_y + bus_half)
    canvas.via("Via2", source_x, bus_y)
    canvas.box("Metal2", source_x - COLLECTOR_WIDTH / 2, bus_y - 0.4, source_x + COLLECTOR_WIDTH / 2, bus_y + 0.4)
    canvas.label("Metal2", "s", source_x, bus_y, source_x - COLLECTOR_WIDTH / 2, bus_y - 0.4,
                 source_x + COLLECTOR_WIDTH / 2, bus_y + 0.4)

    # Tap strips between unit columns keep every channel near a substrate or well tie
    implant = None if spec.unit.well else "pSD"
    tap_low = bottom
    tap_high = (grid_rows - 1) * pitch_y + upper
    taps = [grid_column * pitch_x + right + DEVICE_GAP / 2 for grid_column in range(grid_columns - 1)]
    for x in taps:
        canvas.tap(x, tap_low, tap_high, implant)

    # Guard rings around all
    inner = db.Box(top.bbox())
    x0, y0 = inner.left * dbu - RING_CLEARANCE, inner.bottom * dbu - RING_CLEARANCE
    x1, y1 = inner.right * dbu + RING_CLEARANCE, inner.top * dbu + RING_CLEARANCE
    for x in taps:
        canvas.box("Metal1", x - TAP_WIDTH / 2, y0, x + TAP_WIDTH / 2, tap_low)
        canvas.box("Metal1", x - TAP_WIDTH / 2, tap_high, x + TAP_WIDTH / 2, y1)
    if spec.unit.well:
        well_ring = canvas.ring(x0, y0, x1, y1, None)
        canvas.label("Metal1", "b", well_ring[0] + RING_WIDTH / 2, (y0 + y1) / 2,
                     well_ring[0], y0, x0, y1)
        well = (well_ring[0] - 0.4, well_ring[1] - 0.4, well_ring[2] + 0.4, well_ring[3] + 0.4)
        canvas.box("NWell", *well)
        x0, y0, x1, y1 = well[0] - RING_CLEARANCE, well[1] - RING_CLEARANCE, well[2] + RING_CLEARANCE, well[3] + RING_CLEARANCE
    outer = canvas.ring(x0, y0, x1, y1, "pSD")
    substrate = "sub" if spec.unit.well else "b"
    canvas.label("Metal1", substrate, outer[0] + RING_WIDTH / 2, (y0 + y1) / 2, outer[0], y0, x0, y1)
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
