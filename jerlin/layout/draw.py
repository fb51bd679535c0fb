"""Drawing helpers on the 5 nm grid"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jerlin import kit

# Design choices in um; every rule value comes from the kit's rule table
TAP_WIDTH = 0.36
IMPLANT_MARGIN = 0.1
RING_WIDTH = 0.6
CONTACT_PITCH = 0.5
DBU = 0.001


class LayoutError(ValueError):
    """A primitive that can't be drawn as asked"""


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
            raise LayoutError(f"{name} box {values} is off the {kit.GRID} um grid")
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
            raise LayoutError(f"no room for a contact between {start} and {stop} nm")
        first = start + snap_down((stop - start - (count - 1) * pitch - size) // 2) + size // 2
        for index in range(count):
            position = first + index * pitch
            x, y = (position, fixed) if horizontal else (fixed, position)
            self.square("Cont", x, y, size)

    def tap(self, x, y0, y1, implant):
        """Vertical tap strip of Activ, implant, contacts and Metal1 centred on x"""

        half = nm(TAP_WIDTH) // 2
        self.tap_strip(x - half, y0, x + half, y1, implant, horizontal=False)

    def tap_strip(self, x0, y0, x1, y1, implant, horizontal):
        """Tap strip of Activ, implant, a line of contacts along it and Metal1 between (x0, y0) and (x1, y1)"""

        margin = nm(IMPLANT_MARGIN)
        self.box("Activ", x0, y0, x1, y1)
        self.box("Metal1", x0, y0, x1, y1)
        if implant:
            self.box(implant, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        if horizontal:
            self.contacts(x0 + margin, x1 - margin, snap_down((y0 + y1) // 2), horizontal=True)
        else:
            self.contacts(y0 + margin, y1 - margin, snap_down((x0 + x1) // 2), horizontal=False)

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


def start_layout(name, kit_name=kit.KIT):
    """An empty layout in database units of DBU with a top cell name, its canvas and the kit's wiring rules"""

    rules = Rules.read(kit_name)
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    return layout, top, Canvas(layout, top, rules), rules


def write_gds(layout, path):
    """Write GDS with no timestamps, so that a rebuild gives the same bytes"""

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return path
