"""Build the reference primitives: GDS and schematic netlist of each"""

import argparse
import sys
from pathlib import Path

from jerlin import cells
from jerlin.devices import DeviceError
from jerlin.kit import KitError
from jerlin.layout.array import ArraySpec, draw_array
from jerlin.layout.decoder import DecoderSpec, draw_decoder
from jerlin.layout.divider import DividerSpec, draw_divider
from jerlin.layout.draw import LayoutError, write_gds
from jerlin.layout.group import GroupSpec, draw_group
from jerlin.layout.mirror import MirrorSpec, draw_mirror
from jerlin.layout.pair import PairSpec, draw_pair
from jerlin.layout.switched import SwitchedSpec, draw_switched
from jerlin.schematic import write_netlist

DRAWERS = {ArraySpec: draw_array, PairSpec: draw_pair, MirrorSpec: draw_mirror, SwitchedSpec: draw_switched,
           DividerSpec: draw_divider, DecoderSpec: draw_decoder, GroupSpec: draw_group}


def draw(spec, cache, kit_name):
    """Layout of any primitive spec"""

    drawer = DRAWERS.get(type(spec))
    if drawer is None:
        raise LayoutError(f"no layout generator for {spec!r}")
    return drawer(spec, cache, kit_name)


def build(names, out, cache, kit_name):
    for name in names:
        spec = cells.reference()[name].check(kit_name)
        print(f"building {name}: {type(spec).__name__} of {spec.unit.name}", flush=True)
        layout = draw(spec, cache, kit_name)
        gds = write_gds(layout, out / f"{name}.gds")
        netlist = write_netlist(spec, out / f"{name}.spice")
        print(f"  wrote {gds} and {netlist}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all reference cells)")
    parser.add_argument("--out", default="build/primitives", type=Path)
    parser.add_argument("--cache", default="build/devices", type=Path)
    parser.add_argument("--kit", default="ihp-sg13g2")
    options = parser.parse_args(argv)

    try:
        known = cells.reference()
        names = options.cells or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise LayoutError(f"unknown cell {', '.join(unknown)}; known are {', '.join(known)}")
        build(names, options.out, options.cache, options.kit)
    except (LayoutError, DeviceError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
