"""Guard ring test layouts"""

import random

import klayout.db as db

from jerlin.kit import LAYERS

ACTIV = LAYERS["Activ"]
GATPOLY = LAYERS["GatPoly"]
CONT = LAYERS["Cont"]
METAL1 = LAYERS["Metal1"]
PSD = LAYERS["pSD"]

RING_BOX = db.DBox(0, 0, 12, 10)
RING_WIDTH = 0.6
PSD_MARGIN = 0.2
CONTACT_SIZE = 0.16
GAP_X = 6.0
GAP_WIDTH = 0.001
DEVICE_ORIGINS = [(2, 3), (5, 3), (8, 3)]
OUTSIDE_ORIGIN = (14, 3)
CROSSING_ACTIV = db.DBox(10.5, 2, 13, 4)
CROSSING_POLY = db.DBox(10.5, 3, 13, 3.2)
TAP_STRIPS = [db.DBox(4.3, 2, 4.7, 8), db.DBox(7.3, 2, 7.7, 8)]

CASES = {
    "closed": {},
    "missing": {"ring": False},
    "taps_only": {"ring": False, "tap_strips": True},
    "metal1_gap": {"gap_layer": METAL1},
    "activ_gap": {"gap_layer": ACTIV},
    "psd_gap": {"gap_layer": PSD},
    "gate_outside": {"outside_gate": True},
    "gate_across": {"crossing_gate": True},
    "left_bare": {"bare_side": "left"},
    "no_gates": {"devices": False},
    "two_tops": {"spare_top": True},
}


def _draw_ring(shapes, outer, width, gap=False):
    """Draw a ring as four side rectangles, the top one split by a gap"""
    inner_top = outer.top - width
    shapes.insert(db.DBox(outer.left, outer.bottom, outer.left + width, outer.top))
    shapes.insert(db.DBox(outer.right - width, outer.bottom, outer.right, outer.top))
    shapes.insert(db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + width))
    if not gap:
        shapes.insert(db.DBox(outer.left, inner_top, outer.right, outer.top))
        return

    shapes.insert(db.DBox(outer.left, inner_top, GAP_X, outer.top))
    shapes.insert(db.DBox(GAP_X + GAP_WIDTH, inner_top, outer.right, outer.top))


def _contact_centers(bare_side):
    """Place two contacts in the middle of each side"""
    middle = RING_WIDTH / 2
    centers = {
        "left": [(RING_BOX.left + middle, 3), (RING_BOX.left + middle, 7)],
        "right": [(RING_BOX.right - middle, 3), (RING_BOX.right - middle, 7)],
        "bottom": [(3, RING_BOX.bottom + middle), (9, RING_BOX.bottom + middle)],
        "top": [(3, RING_BOX.top - middle), (9, RING_BOX.top - middle)],
    }
    centers.pop(bare_side, None)
    return [center for side in centers.values() for center in side]


def _draw_device(layout):
    """Draw one NMOS as an Activ rectangle crossed by GatPoly"""
    device = layout.create_cell("nmos")
    device.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 4))
    device.shapes(layout.layer(*GATPOLY)).insert(db.DBox(0.9, -0.5, 1.1, 4.5))
    return device


def draw(
    path,
    ring=True,
    devices=True,
    gap_layer=None,
    outside_gate=False,
    crossing_gate=False,
    bare_side=None,
    spare_top=False,
    tap_strips=False,
):
    """Write a guard ring layout to path"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")

    # place devices
    origins = list(DEVICE_ORIGINS) if devices else []
    if outside_gate:
        origins.append(OUTSIDE_ORIGIN)
    if origins:
        device = _draw_device(layout)
    for x, y in origins:
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))

    # run a gate across the right side
    # The pSD of the ring cuts this gate in two, one piece inside the ring
    # and one outside.
    if crossing_gate:
        top.shapes(layout.layer(*ACTIV)).insert(CROSSING_ACTIV)
        top.shapes(layout.layer(*GATPOLY)).insert(CROSSING_POLY)

    # draw ring
    if ring:
        for layer in (ACTIV, METAL1):
            _draw_ring(top.shapes(layout.layer(*layer)), RING_BOX, RING_WIDTH, gap=layer == gap_layer)
        _draw_ring(
            top.shapes(layout.layer(*PSD)),
            RING_BOX.enlarged(PSD_MARGIN, PSD_MARGIN),
            RING_WIDTH + 2 * PSD_MARGIN,
            gap=gap_layer == PSD,
        )

        # add contacts
        half = CONTACT_SIZE / 2
        contacts = top.shapes(layout.layer(*CONT))
        for x, y in _contact_centers(bare_side):
            contacts.insert(db.DBox(x - half, y - half, x + half, y + half))

    # draw taps between devices, with no ring round them
    if tap_strips:
        for strip in TAP_STRIPS:
            for layer in (ACTIV, PSD, METAL1):
                top.shapes(layout.layer(*layer)).insert(strip)

    if spare_top:
        layout.create_cell("spare").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))

    layout.write(str(path))
    return path


def write_case(name, directory):
    """Write a named case into directory and return its path"""
    return draw(directory / f"{name}.gds", **CASES[name])


def write_garbled(directory):
    """Write random bytes under a .gds name"""
    path = directory / "garbled.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    return path


def write_empty(directory):
    """Write a GDS file that holds no cells"""
    path = directory / "empty.gds"
    db.Layout().write(str(path))
    return path
