"""Grid of identical units with dummies, tap strips, tracks and guard rings"""

import math
import re
from dataclasses import dataclass

import klayout.db as db

from jerlin import devices, kit
from jerlin.devices import DeviceSpec
from jerlin.layout.draw import TAP_WIDTH, LayoutError, nm, start_layout, snap_down, snap_up

# Design choices in um
DEVICE_GAP = 1.4
ROW_GAP = 0.6
COLLECTOR_WIDTH = 0.4
COLLECTOR_PITCH = 0.8
RING_CLEARANCE = 1.0
WELL_MARGIN = 0.4
LABEL_HEIGHT = 0.4

# Activ of a Magic unit beyond its gates: ends and the shared strips between fingers, at the narrowest W
ACTIV_ENDS = 0.74
ACTIV_BETWEEN = 0.44

NET_PATTERN = r"[a-z][a-z0-9_]*"


def latch_up_rule(unit):
    """Name of the kit's latch-up distance rule for the unit's kind: LU_a for PMOS, LU_b for NMOS"""

    return "LU_a" if unit.well else "LU_b"


def longest_activ(unit, kit_name=kit.KIT):
    """Widest unit Activ, in um, whose centre stays within the latch-up distance of the tap strips beside it"""

    # A PMOS unit's cell reaches NW.c beyond its Activ, a thick-oxide unit's TGO.a; a thin NMOS unit's ends at its Activ
    margin = (DEVICE_GAP - TAP_WIDTH) / 2 + (kit.rule("NW_c", kit_name) if unit.well else 0.0)
    margin += kit.rule("TGO_a", kit_name) if unit.thick else 0.0
    return 2 * (kit.rule(latch_up_rule(unit), kit_name) - margin)


def longest_length(unit, kit_name=kit.KIT):
    """Longest L on Magic's grid for the unit's kind and gates, fingers or series devices"""

    room = longest_activ(unit, kit_name) - ACTIV_ENDS - (unit.gates - 1) * ACTIV_BETWEEN
    steps = math.floor(room / unit.gates / devices.MAGIC_GRID + 1e-6)
    return round(steps * devices.MAGIC_GRID, 3)


def predicted_activ(unit):
    """Activ width of a Magic unit in um, at or above what Magic draws"""

    return unit.gates * unit.length + ACTIV_ENDS + (unit.gates - 1) * ACTIV_BETWEEN


def check_name(name):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", str(name)):
        raise LayoutError(f"cell name {name!r} is not a plain identifier")


def check_unit(unit):
    """Refuse a unit that is not a device the kit can draw"""

    if not isinstance(unit, DeviceSpec):
        raise LayoutError(f"unit must be a DeviceSpec, not {unit!r}")
    unit.check()


def check_reach(unit, kit_name=kit.KIT):
    """Refuse a unit too long for the tap strips on either side"""

    if predicted_activ(unit) > longest_activ(unit, kit_name) + 1e-9:
        rule = latch_up_rule(unit)
        tie = "an n-tap" if unit.well else "a p-tap"
        raise LayoutError(
            f"{unit.name}: {rule.replace('_', '.')} allows Activ at most {kit.rule(rule, kit_name):g} um "
            f"from {tie}, so a unit of {unit.gates} gate(s) may be at most "
            f"L = {longest_length(unit, kit_name):.2f} um long here")


def dummy_count(rows, columns):
    """Dummies in the ring round rows by columns of active units"""

    return 2 * (columns + 2) + 2 * rows


def check_segment_name(name, reserved):
    """Refuse a segment name that is no lower-case net name or that a port of the primitive takes"""

    if not re.fullmatch(NET_PATTERN, str(name)) or name in reserved:
        raise LayoutError(f"segment name {name!r} must be lower-case and not one of {reserved}")


def check_count(label, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise LayoutError(f"{label} must be a whole number of {least} or more, not {value!r}")


def check_flag(label, value):
    if not isinstance(value, bool):
        raise LayoutError(f"{label} must be True or False, not {value!r}")


def check_pairs(label, value, form):
    """Refuse pairs that come in anything but a tuple or a list"""

    if not isinstance(value, (tuple, list)):
        raise LayoutError(f"{label} must be a tuple or list of {form} pairs, not a {type(value).__name__}")


@dataclass(frozen=True)
class Place:
    """Nets of one place, and its unit where it differs from the grid's"""

    drain: str
    gate: str
    source: str
    unit: DeviceSpec = None


@dataclass
class Grid:
    """Active places by (row, column), ringed by dummies whose every terminal is on the dummy net.

    A place whose three nets are all the dummy net is a dummy inside the grid. With end_length set,
    the two end columns hold short dummies of that L, one finger and the width of the unit beside them.
    ends says whether the left and the right end column are drawn at all."""

    name: str
    unit: DeviceSpec
    rows: int
    columns: int
    places: dict
    nets: tuple
    ports: tuple
    dummy: str = "s"
    end_length: float = None
    ends: tuple = (True, True)

    def unit_cell(self, unit):
        """Name of a unit's cell inside the grid, never the grid's own"""

        return f"{self.name}_{unit.name}"

    def cells(self):
        """Cell of each unit, with what it is"""

        return {self.unit_cell(unit): f"the cell of unit {unit.name}" for unit in self.units()}

    def is_dummy(self, place):
        return place.drain == place.gate == place.source == self.dummy

    def unit_at(self, grid_row, grid_column):
        """Unit at a position of the grid with its ring: ring rows copy the edge rows, end columns the edge columns.
        None where an end column is left out."""

        if (grid_column == 0 and not self.ends[0]) or (grid_column == self.columns + 1 and not self.ends[1]):
            return None
        row = min(max(grid_row - 1, 0), self.rows - 1)
        column = min(max(grid_column - 1, 0), self.columns - 1)
        unit = self.places[(row, column)].unit or self.unit
        if grid_column in (0, self.columns + 1) and self.end_length is not None:
            unit = DeviceSpec(unit.kind, unit.width, self.end_length)
        return unit

    def units(self):
        """Every distinct unit of the grid and its ring, in a fixed order"""

        found = {}
        for grid_row in range(self.rows + 2):
            for grid_column in range(self.columns + 2):
                unit = self.unit_at(grid_row, grid_column)
                if unit is not None:
                    found.setdefault(unit.name, unit)
        return list(found.values())

    def local_nets(self):
        """Nets that are no port and join places of one row only: they need a track but no collector"""

        rows = {}
        for (row, _), place in self.places.items():
            for net in (place.drain, place.gate, place.source):
                rows.setdefault(net, set()).add(row)
        gates = {place.gate for place in self.places.values()}
        return {net for net, found in rows.items()
                if len(found) == 1 and net not in self.ports and net != self.dummy and net not in gates}


def centroid(places):
    """Mean (row, column) of a list of places"""

    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


class UnitPlan:
    """Wiring of one unit in its own frame, sized from the kit's rules and the unit's terminals"""

    def __init__(self, terminals, rules, thick=None):
        self.rules = rules
        self.bbox = terminals.bbox
        self.thick = thick
        self.gates = terminals.gates
        roles = {(box.left, box.bottom): role for role, boxes in (("d", terminals.drains), ("s", terminals.sources),
                                                                  ("x", terminals.inner)) for box in boxes}
        strips = sorted(terminals.drains + terminals.sources + terminals.inner, key=lambda box: box.left)
        self.strips = [Strip(roles[(box.left, box.bottom)], box, cover) for box, cover in zip(strips, terminals.metal2)]

        # Lengthen short strips down to the Metal1 area rule
        self.metal1 = []
        for strip in self.strips:
            width = strip.metal1.width()
            need = rules.length_for_area(width, rules.metal1_area)
            bottom = min(strip.metal1.bottom, strip.metal1.top - need)
            self.metal1.append(db.Box(strip.metal1.left, bottom, strip.metal1.right, strip.metal1.top))
        self.lowest_metal1 = min(box.bottom for box in self.metal1)

        # Gate: a bar over the gate strips, held M1.b above the strips between fingers
        strip_top = max(box.top for box in self.metal1)
        gate_bottom = max(min(box.bottom for box in self.gates), strip_top + rules.metal1_space)
        gate_top = max(max(box.top for box in self.gates), gate_bottom + rules.metal1_width)
        self.gate_bar = db.Box(self.gates[0].left, gate_bottom, self.gates[-1].right, gate_top)

        # Lift it on a Metal1 riser to Via1 clear of the strips' Metal2, and a Metal2 pad up to the tracks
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

        # Source and drain tracks run across the strips' Metal2 from its top down, and below it where W is small
        self.track_zero = snap_down(metal2_top - rules.reach)

    def dummy_tie(self):
        """Metal1 that joins a dummy's gates to the source strip nearest them"""

        sources = [strip for strip in self.strips if strip.role == "s"]
        middle = self.gate_bar.center().x
        source = min(sources, key=lambda strip: abs(strip.metal1.center().x - middle)).metal1

        # Widen the rise to the gate strips beside it, which would leave a notch under the bar. At short L a gate
        # strip reaches over the source strip's edge, and the rise stops at that edge, clear of a stack's inner strip.
        left = max((min(gate.right, source.left) for gate in self.gates if gate.left < source.left),
                   default=source.left)
        right = min((max(gate.left, source.right) for gate in self.gates if gate.right > source.right),
                    default=source.right)
        rise = db.Box(left, source.top, right, self.gate_bar.top)
        bar = db.Box(min(source.left, self.gate_bar.left), self.gate_bar.bottom,
                     max(source.right, self.gate_bar.right), self.gate_bar.top)
        return [rise, bar]


class RowPlan:
    """Tracks of one grid row, shared by its units; each unit is lifted so that its strips' tops line up"""

    def __init__(self, plans, rules, tracks, gate_tracks):
        self.rules = rules
        self.plans = plans
        self.tracks = tracks
        self.gate_tracks = gate_tracks
        present = [plan for plan in plans if plan is not None]
        self.track_zero = max(plan.track_zero for plan in present)
        self.lift = [None if plan is None else self.track_zero - plan.track_zero for plan in plans]
        placed = [(plan, lift) for plan, lift in zip(plans, self.lift) if plan is not None]
        self.gate_track = max(plan.gate_track + lift for plan, lift in placed)

        # Extents of the row in its own frame, for the pitch to the rows beside it
        self.bottom = min(plan.bbox.bottom + lift for plan, lift in placed)
        self.top = max(plan.bbox.top + lift for plan, lift in placed)
        self.lowest_metal1 = min(plan.lowest_metal1 + lift for plan, lift in placed)
        self.lowest_metal2 = min(self.stub(plan, lift, strip, tracks - 1).bottom
                                 for plan, lift in placed for strip in plan.strips)
        self.riser_top = max(plan.riser.top + lift for plan, lift in placed)

    def track(self, index):
        return self.track_zero - index * self.rules.track_pitch

    def gate_level(self, index):
        return self.gate_track + index * self.rules.track_pitch

    def _wire(self, x, y0, y1):
        half = self.rules.wire // 2
        return db.Box(x - half, y0, x - half + self.rules.wire, y1)

    def pad(self, plan, lift, index):
        """Metal2 from a unit's gate Via1 up to gate track index"""

        return self._wire(plan.gate_x, plan.via1_y + lift - self.rules.reach, self.gate_level(index) + self.rules.reach)

    def stub(self, plan, lift, strip, index):
        """Metal2 from a strip's own Metal2 down to its track, long enough for the area rule.

        With no index, as for the inner strips of a stack, it reaches no track."""

        length = self.rules.length_for_area(self.rules.wire, self.rules.metal_area)
        top = strip.metal2.top + lift
        bottom = min(top - length, strip.metal2.bottom + lift)
        if index is not None:
            bottom = min(bottom, self.track(index) - self.rules.reach)
        return self._wire(strip.via_x, bottom, top)

    def pitch_to(self, above):
        """Least distance from this row's origin to the origin of the row above it"""

        rules = self.rules
        needs = [
            self.top - above.bottom + nm(ROW_GAP),
            self.gate_level(self.gate_tracks - 1) + rules.reach + rules.metal_space - above.lowest_metal2,
            self.riser_top + rules.metal1_space - above.lowest_metal1,
            self.gate_level(self.gate_tracks - 1) + rules.track_pitch - above.track(above.tracks - 1),
        ]
        return snap_up(max(needs))


@dataclass
class Strip:
    """One drain (d), source (s) or inner (x) strip of a unit, in the unit's own frame"""

    role: str
    metal1: db.Box
    metal2: db.Box

    @property
    def via_x(self):
        return self.metal2.left + self.metal2.width() // 2 // nm(kit.GRID) * nm(kit.GRID)


def row_nets(grid):
    """Track of each source and drain net, and of each gate net, by grid row including the two dummy rows.

    The dummy net takes track 0 and the row's other nets follow in collector order. Local nets come last
    and share a track where the columns that they join don't overlap."""

    order = list(grid.nets)
    local = grid.local_nets()
    strips = [{grid.dummy: 0}]
    gates = [{}]
    for row in range(grid.rows):
        places = [grid.places[(row, column)] for column in range(grid.columns)]
        found = {net for place in places for net in (place.drain, place.source)} - {grid.dummy}
        tracks = {grid.dummy: 0}
        for net in sorted(found - local, key=order.index):
            tracks[net] = len(tracks)

        # Pack local nets onto shared tracks by the columns they span
        first = len(tracks)
        shared = []
        for net in sorted(found & local, key=order.index):
            columns = [column for column, place in enumerate(places) if net in (place.drain, place.source)]
            span = (min(columns), max(columns))
            level = next((index for index, spans in enumerate(shared)
                          if all(span[1] < other[0] or other[1] < span[0] for other in spans)), None)
            if level is None:
                shared.append([])
                level = len(shared) - 1
            shared[level].append(span)
            tracks[net] = first + level
        strips.append(tracks)
        gate_order = sorted({place.gate for place in places if not grid.is_dummy(place)}, key=order.index)
        gates.append({net: index for index, net in enumerate(gate_order)})
    strips.append({grid.dummy: 0})
    gates.append({})
    return strips, gates


def check_grid(grid):
    """Refuse a grid whose places or nets don't add up"""

    expected = {(row, column) for row in range(grid.rows) for column in range(grid.columns)}
    if set(grid.places) != expected:
        raise LayoutError(f"{grid.name}: places do not fill {grid.rows} x {grid.columns}")
    used = {net for place in grid.places.values() for net in (place.drain, place.gate, place.source)}
    nets = set(grid.nets)
    if len(nets) != len(grid.nets) or not used | {grid.dummy} <= nets:
        raise LayoutError(f"{grid.name}: nets {sorted(used)} are not all listed once in {grid.nets}")
    if not set(grid.ports) <= nets or any(not re.fullmatch(NET_PATTERN, net) for net in nets):
        raise LayoutError(f"{grid.name}: ports {grid.ports} must be lower-case nets of the grid")
    kinds = {unit.well for unit in grid.units()}
    if len(kinds) != 1:
        raise LayoutError(f"{grid.name}: units with and without a well can't share one grid")


def pack_lanes(spans, space):
    """Lane of each net's collector: the first lane whose spans all clear the net's by space"""

    lanes = []
    found = {}
    for net, (low, high) in spans.items():
        for index, taken in enumerate(lanes):
            if all(high + space <= other_low or other_high + space <= low for other_low, other_high in taken):
                taken.append((low, high))
                found[net] = index
                break
        else:
            lanes.append([(low, high)])
            found[net] = len(lanes) - 1
    return found


def draw_grid(grid, cache_dir, kit_name=kit.KIT):
    """Layout of the grid as a klayout.db.Layout whose top cell is grid.name"""

    check_grid(grid)
    layout, top, canvas, rules = start_layout(grid.name, kit_name)

    # Load each unit once, with the extent of its thick oxide where it has one
    cells = {}
    plans = {}
    thick_layer = canvas.layer("ThickGateOx")
    for unit in grid.units():
        cell, terminals = devices.load(layout, unit, cache_dir, kit_name, cell_name=grid.unit_cell(unit))
        thick = db.Region(cell.begin_shapes_rec(thick_layer)).bbox() if unit.thick else None
        cells[unit.name] = cell
        plans[unit.name] = UnitPlan(terminals, rules, thick)

    # Tracks of each grid row: the dummy net first, then the row's other nets in collector order
    strip_nets, gate_nets = row_nets(grid)
    tracks = max(max(nets.values()) + 1 for nets in strip_nets)
    gate_tracks = max(1, max(len(nets) for nets in gate_nets))
    grid_rows = grid.rows + 2
    grid_columns = grid.columns + 2
    units = [[grid.unit_at(grid_row, grid_column) for grid_column in range(grid_columns)]
             for grid_row in range(grid_rows)]
    rows = [RowPlan([None if unit is None else plans[unit.name] for unit in row], rules, tracks, gate_tracks)
            for row in units]
    drawn = [(grid_row, grid_column) for grid_row in range(grid_rows) for grid_column in range(grid_columns)
             if units[grid_row][grid_column] is not None]

    # Stack rows at their pitches, and size each column to its widest unit; a left-out end column has no width
    row_y = [0]
    for below, above in zip(rows, rows[1:]):
        row_y.append(row_y[-1] + below.pitch_to(above))
    widths = [max((plans[units[grid_row][grid_column].name].bbox.width() for grid_row in range(grid_rows)
                   if units[grid_row][grid_column] is not None), default=0)
              for grid_column in range(grid_columns)]
    first_column = 0 if grid.ends[0] else 1
    column_x = [min(plans[units[grid_row][first_column].name].bbox.left for grid_row in range(grid_rows))]
    if not grid.ends[0]:
        column_x = [column_x[0] - nm(DEVICE_GAP)]
    for width in widths[:-1]:
        column_x.append(column_x[-1] + width + nm(DEVICE_GAP))

    def origin(grid_row, grid_column):
        plan = plans[units[grid_row][grid_column].name]
        spare = snap_down((widths[grid_column] - plan.bbox.width()) // 2)
        return column_x[grid_column] + spare - plan.bbox.left, row_y[grid_row] + rows[grid_row].lift[grid_column]

    # Place units
    for grid_row, grid_column in drawn:
        x, y = origin(grid_row, grid_column)
        top.insert(db.CellInstArray(cells[units[grid_row][grid_column].name].cell_index(),
                                    db.Trans(db.Point(x, y))))

    # Wire each unit to the tracks of its row; dummies put everything on the dummy net
    vias = {}
    dummy = Place(grid.dummy, grid.dummy, grid.dummy)
    for grid_row in range(grid_rows):
        nets = strip_nets[grid_row]
        row = rows[grid_row]
        y_row = row_y[grid_row]
        for grid_column in range(grid_columns):
            plan = row.plans[grid_column]
            if plan is None:
                continue
            lift = row.lift[grid_column]
            x, y = origin(grid_row, grid_column)
            place = grid.places.get((grid_row - 1, grid_column - 1), dummy)
            active = 0 < grid_row < grid_rows - 1 and 0 < grid_column < grid_columns - 1
            for box in plan.metal1:
                canvas.put("Metal1", box, x, y)
            for strip in plan.strips:
                if strip.role == "x":
                    canvas.put("Metal2", row.stub(plan, lift, strip, None), x, y_row)
                    continue
                net = place.drain if strip.role == "d" else place.source
                index = nets[net]
                canvas.put("Metal2", row.stub(plan, lift, strip, index), x, y_row)
                canvas.square("Via2", x + strip.via_x, y_row + row.track(index), rules.via2)
                vias.setdefault((grid_row, net, row.track(index)), []).append(x + strip.via_x)
            if not active or grid.is_dummy(place):
                for box in plan.dummy_tie():
                    canvas.put("Metal1", box, x, y)
                continue

            # Lift the gate through Via1 and Via2 onto its gate track
            index = gate_nets[grid_row][place.gate]
            canvas.put("Metal1", plan.gate_bar, x, y)
            canvas.put("Metal1", plan.riser, x, y)
            canvas.square("Via1", x + plan.gate_x, y + plan.via1_y, rules.via1)
            canvas.put("Metal2", row.pad(plan, lift, index), x, y_row)
            canvas.square("Via2", x + plan.gate_x, y_row + row.gate_level(index), rules.via2)
            vias.setdefault((grid_row, place.gate, row.gate_level(index)), []).append(x + plan.gate_x)

    # Collect each net's track levels, then pack the collectors into lanes right of the last column
    local = grid.local_nets()
    collected = [net for net in grid.nets if net not in local]
    reach = {net: [] for net in grid.nets}
    for (grid_row, net, level), xs in vias.items():
        reach[net].append(level + row_y[grid_row])
    width = nm(COLLECTOR_WIDTH)
    length = max(rules.length_for_area(width, rules.metal_area), nm(LABEL_HEIGHT))
    spans = {}
    for net in grid.nets:
        if not reach[net]:
            raise LayoutError(f"{grid.name}: net {net} reaches no unit")
        low = min(reach[net]) - rules.reach
        spans[net] = (low, max(max(reach[net]) + rules.reach, low + length))
    lanes = pack_lanes({net: spans[net] for net in collected}, rules.metal_space)
    right = max(origin(grid_row, grid_column)[0] + plans[units[grid_row][grid_column].name].bbox.right
                for grid_row, grid_column in drawn)
    first = snap_up(right + nm(RING_CLEARANCE))
    collector_x = {net: first + lanes[net] * nm(COLLECTOR_PITCH) for net in collected}

    # Run Metal3 tracks from each row's first via to its collector, and a local net's only across its vias
    for (grid_row, net, level), xs in sorted(vias.items()):
        level += row_y[grid_row]
        half = rules.wire // 2
        if net in local:
            canvas.box("Metal3", min(xs) - rules.reach, level - half, max(xs) + rules.reach, level - half + rules.wire)
            continue
        canvas.box("Metal3", min(xs) - rules.reach, level - half,
                   collector_x[net] + rules.reach, level - half + rules.wire)
        canvas.square("Via2", collector_x[net], level, rules.via2)

    # Draw collectors and label the ports at their foot
    for net in collected:
        low, high = spans[net]
        x0 = collector_x[net] - width // 2
        canvas.box("Metal2", x0, low, x0 + width, high)
        if net in grid.ports:
            canvas.label("Metal2", net, x0, low, x0 + width, low + nm(LABEL_HEIGHT))

    # Join the thick oxide of each column's run of thick units, which would otherwise break TGO.e
    for grid_column in range(grid_columns):
        run = []
        for grid_row in range(grid_rows + 1):
            unit = units[grid_row][grid_column] if grid_row < grid_rows else None
            plan = plans[unit.name] if unit is not None else None
            if plan is not None and plan.thick is not None:
                x, y = origin(grid_row, grid_column)
                run.append(plan.thick.moved(x, y))
                continue
            if len(run) > 1:
                canvas.box("ThickGateOx", min(box.left for box in run), min(box.bottom for box in run),
                           max(box.right for box in run), max(box.top for box in run))
            run = []

    # Tap strips between unit columns keep every channel near a substrate or well tie
    implant = None if grid.unit.well else "pSD"
    tap_low = min(row_y[0] + rows[0].lift[column] + rows[0].plans[column].bbox.bottom
                  for column in range(grid_columns) if rows[0].plans[column] is not None)
    tap_high = max(row_y[-1] + rows[-1].lift[column] + rows[-1].plans[column].bbox.top
                   for column in range(grid_columns) if rows[-1].plans[column] is not None)
    taps = [column_x[grid_column] + widths[grid_column] + nm(DEVICE_GAP) // 2
            for grid_column in range(grid_columns - 1)]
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
    if grid.unit.well:
        well_ring = canvas.ring(x0, y0, x1, y1, None)
        canvas.label("Metal1", "b", well_ring[0], y0, x0, y1)
        margin = nm(WELL_MARGIN)
        well = (well_ring[0] - margin, well_ring[1] - margin, well_ring[2] + margin, well_ring[3] + margin)
        canvas.box("NWell", *well)
        x0, y0, x1, y1 = well[0] - clearance, well[1] - clearance, well[2] + clearance, well[3] + clearance
    outer = canvas.ring(x0, y0, x1, y1, "pSD")
    substrate = "sub" if grid.unit.well else "b"
    canvas.label("Metal1", substrate, outer[0], y0, x0, y1)
    return layout
