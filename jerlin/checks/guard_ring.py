"""Guard ring check for NMOS arrays"""

import argparse
import gzip
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from jerlin.kit import LAYERS

ACTIV = LAYERS["Activ"]
GATPOLY = LAYERS["GatPoly"]
CONT = LAYERS["Cont"]
METAL1 = LAYERS["Metal1"]
PSD = LAYERS["pSD"]

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"
LISTED_GATES = 3


@dataclass
class Result:
    """Outcome of one guard ring check"""

    cell: str = ""
    gates: int = 0
    ring_box: db.DBox | None = None
    failures: list[str] = field(default_factory=list)


def _span(box, dbu):
    """Describe a box as x and y ranges in um"""
    box = box.to_dtype(dbu)
    return f"x {box.left:.3f}..{box.right:.3f}, y {box.bottom:.3f}..{box.top:.3f} um"


def _header(path):
    """Return the first four bytes of the stream, unpacked if gzipped"""
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head[:2] != GZIP_MAGIC:
        return head

    try:
        with gzip.open(path, "rb") as stream:
            return stream.read(4)
    except (OSError, EOFError):
        return b""


def _read(path):
    """Return the layout in path and a failure message, one of them None"""
    if not os.path.exists(path):
        return None, f"cannot read {path}: no such file"
    if not os.path.isfile(path):
        return None, f"cannot read {path}: not a file"

    # check header
    # KLayout guesses the format from the content, so a CIF or DXF file
    # with a .gds name would otherwise be read without complaint.
    try:
        head = _header(path)
    except OSError as error:
        return None, f"cannot read {path}: {error.strerror}"
    if head != GDS_HEADER:
        return None, f"cannot read {path}: not a GDS file (no GDS header)"

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        return None, f"cannot read {path}: {reason}"
    return layout, None


def _select_cell(layout, path, name):
    """Return the cell to check and a failure message, one of them None"""
    if layout.cells() == 0:
        return None, f"empty layout: no cells in {path}"

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            tops = ", ".join(top.name for top in layout.top_cells())
            return None, f"cell {name} not found in {path} (top cells: {tops})"
        return cell, None

    tops = layout.top_cells()
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        return None, f"{len(tops)} top cells in {path} ({names}), choose one with --cell"
    return tops[0], None


def _region(layout, cell, layer):
    """Flatten one layer of the cell and its children"""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    # Corner-touching pieces do not connect, so a ring closed only at a
    # kissing corner counts as open.
    region.min_coherence = True
    return region


def _merged(region):
    """Merge a boolean result without joining kissing corners"""
    region.min_coherence = True
    return region.merged()


def _loops(region):
    """Return the merged polygons of a region that enclose a hole"""
    return [polygon for polygon in region.each_merged() if polygon.holes() > 0]


def _single_loop(region):
    """Return the only polygon of a region if it has exactly one hole"""
    loops = _loops(region)
    if len(loops) == 1 and loops[0].holes() == 1:
        return loops[0]
    return None


def _bridge(ring):
    """Close an open ring, return the closed loop and the gaps it filled"""
    box = ring.bbox()
    span = max(box.width(), box.height())

    # grow the closing distance
    loop = None
    distance = 1
    while loop is None and distance < span:
        closed = _merged(ring.sized(distance).sized(-distance))
        loop = _single_loop(closed)
        distance *= 2
    if loop is None:
        return None, []

    # keep fills that open the loop again
    # Closing also fills narrow notches, which are not gaps. If no single
    # fill is essential, all fills are reported.
    fills = [db.Region(piece) for piece in _merged(closed - ring).each_merged()]
    gaps = [fill for fill in fills if _single_loop(_merged(closed - fill)) is None]
    return loop, gaps or fills


def _describe_gap(gap, layers, dbu):
    """Name the layers missing in a gap and say where it is"""
    missing = [name for name, region in layers.items() if not (gap - region).is_empty()]
    box = gap.bbox()
    width = min(box.width(), box.height()) * dbu
    return f"gap of {width:.3f} um in {' and '.join(missing)} at {_span(box, dbu)}"


def _find_loop(ring, layers, dbu, failures):
    """Return the ring loop, bridged over gaps, or None if there is none"""
    loop = _single_loop(ring)
    if loop is not None:
        return loop

    # report closed but malformed rings
    loops = _loops(ring)
    if len(loops) > 1:
        failures.append(f"guard ring: {len(loops)} separate closed loops, expected one")
        return None
    if loops:
        failures.append(f"guard ring: the loop has {loops[0].holes()} holes, expected one")
        return None

    # locate the gaps
    loop, gaps = _bridge(ring)
    if loop is None:
        failures.append(
            f"guard ring open: Activ and pSD and Metal1 form no closed loop, "
            f"pieces span {_span(ring.bbox(), dbu)}"
        )
        return None

    descriptions = " and ".join(_describe_gap(gap, layers, dbu) for gap in gaps)
    failures.append(f"guard ring open: {descriptions}")
    return loop


def _side_bands(outer, inner):
    """Return the band along each edge of the ring box"""
    return {
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
    }


def evaluate(path, cell=None):
    """Check the guard ring of a cell in a GDS file"""
    result = Result()
    path = os.fspath(path)

    # load the cell
    layout, failure = _read(path)
    if failure is None:
        top, failure = _select_cell(layout, path, cell)
    if failure is not None:
        result.failures.append(failure)
        return result

    result.cell = top.name
    dbu = layout.dbu
    if top.bbox().empty():
        result.failures.append(f"empty layout: cell {top.name} holds no shapes")
        return result

    # flatten layers
    activ = _region(layout, top, ACTIV)
    gatpoly = _region(layout, top, GATPOLY)
    cont = _region(layout, top, CONT)
    metal1 = _region(layout, top, METAL1)
    psd = _region(layout, top, PSD)
    layers = {"Activ": activ, "pSD": psd, "Metal1": metal1}

    # derive gates and ring
    gates = _merged((gatpoly & activ) - psd)
    ring = _merged(activ & psd & metal1)
    result.gates = gates.count()

    if gates.is_empty():
        result.failures.append(
            f"guard ring: no NMOS gates (GatPoly and Activ outside pSD) in cell {top.name}, "
            f"nothing to guard"
        )
    if ring.is_empty():
        result.failures.append(f"guard ring missing: no Activ and pSD and Metal1 in cell {top.name}")
        return result

    # Tap pieces that reach round no gate are no ring at all
    if not gates.is_empty() and not any(not gates.inside(db.Region(piece.bbox())).is_empty()
                                        for piece in ring.each_merged()):
        result.failures.append(
            f"guard ring missing: no tap reaches round the gates of cell {top.name}, "
            f"tap pieces span {_span(ring.bbox(), dbu)}"
        )
        return result

    loop = _find_loop(ring, layers, dbu, result.failures)
    if loop is None:
        return result

    # check gates inside the hole
    hole = db.Region(loop).holes()
    outside = gates.not_inside(hole)
    if not outside.is_empty():
        centers = [polygon.bbox().center().to_dtype(dbu) for polygon in outside.each()]
        places = ", ".join(f"({point.x:.3f}, {point.y:.3f})" for point in centers[:LISTED_GATES])
        more = " and more" if len(centers) > LISTED_GATES else ""
        result.failures.append(
            f"guard ring: {len(centers)} gates outside the ring, at {places}{more} um"
        )

    # check contacts on each side
    bands = _side_bands(loop.bbox(), hole.bbox())
    for side, band in bands.items():
        side_ring = ring & db.Region(band)
        if cont.inside(side_ring).is_empty():
            result.failures.append(
                f"guard ring: no contact on the {side} side, {_span(band, dbu)}"
            )

    result.ring_box = loop.bbox().to_dtype(dbu)
    return result


def check(path, cell=None):
    """Return the guard ring failures of a cell, empty when the ring is closed"""
    return evaluate(path, cell).failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m jerlin.checks.guard_ring",
        description="Check that the p-tap guard ring around an NMOS array is closed.",
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    arguments = parser.parse_args(argv)

    result = evaluate(arguments.gds, arguments.cell)
    for failure in result.failures:
        print(failure)
    if result.failures:
        return 1

    box = result.ring_box
    print(
        f"guard ring closed: cell {result.cell}, {result.gates} gates inside, "
        f"ring box ({box.left:.3f}, {box.bottom:.3f}, {box.right:.3f}, {box.top:.3f}) um"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
