"""Pair offset bench: gate-voltage offset of the two devices, diode-connected at equal currents"""

import argparse
import math
import os
import sys
from pathlib import Path

from jerlin import cells, kit
from jerlin.benches import spice
from jerlin.benches.spice import SpiceError
from jerlin.layout.pair import PairSpec

NAME = "pair_offset"
DEFAULT_CURRENT = 0.4e-6
LARGEST_CURRENT = 10e-6
FIGURES = ("offset_mv", "vgs_mv")

# Figures print to 1e-4 of their unit. A mismatch-free zero then prints as 0 rather than as 1e-10,
# which signoff would take for a figure missing its unit's prefix
PRINTED_DECIMALS = 4


class BenchError(RuntimeError):
    """A bench that can't measure what it was asked"""


def check_current(value):
    """A drain current in A, finite and in (0, 10 uA]"""

    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BenchError(f"current {value!r} is not a finite number of A")
    if not 0 < value <= LARGEST_CURRENT:
        raise BenchError(f"current {value:g} A is outside (0, {LARGEST_CURRENT:g}] A")
    return float(value)


def pair_spec(name):
    """The reference pair of that name"""

    spec = cells.reference().get(name)
    if spec is None:
        raise BenchError(f"unknown cell {name!r}")
    if not isinstance(spec, PairSpec):
        raise BenchError(f"{name} is a {type(spec).__name__}, not a pair")
    return spec


def read_figures(log, names):
    """Values printed by the deck, each a finite number"""

    values = spice.read_values(log, names)
    for name, value in values.items():
        if not math.isfinite(value):
            raise SpiceError(f"{name} = {value} is not a finite number")
    return values


def offset_deck(spec, header, netlist, current_a, current_b):
    """Both devices diode-connected, each fed its own ideal current, one op"""

    lines = [f"* {spec.name} offset at {current_a:g} A and {current_b:g} A", f".include {header}",
             f".include {netlist}"]
    if spec.unit.well:
        # Draw the current out of each diode node of a PMOS pair into ground
        lines += [f"Xdut a b a b vdd vdd 0 {spec.name}", "Vdd vdd 0 {vdd}",
                  f"Ia a 0 dc {current_a:.9g}", f"Ib b 0 dc {current_b:.9g}"]
        offset = "1000 * (v(b) - v(a))"
        gate = "1000 * (v(vdd) - (v(a) + v(b)) / 2)"
    else:
        lines += [f"Xdut a b a b 0 0 {spec.name}", f"Ia 0 a dc {current_a:.9g}", f"Ib 0 b dc {current_b:.9g}"]
        offset = "1000 * (v(a) - v(b))"
        gate = "1000 * (v(a) + v(b)) / 2"
    lines += [".control", "op", f"let offset_mv = {offset}", f"let vgs_mv = {gate}", "print offset_mv vgs_mv",
              ".endc", ".end", ""]
    return "\n".join(lines)


def measure(spec, header, netlist, folder, current_a=DEFAULT_CURRENT, current_b=None):
    """Figures of the bench as a dict, offset_mv being VGS (VSG for PMOS) of a less that of b"""

    if not isinstance(spec, PairSpec):
        raise BenchError(f"{spec!r} is not a pair")
    current_a = check_current(current_a)
    current_b = current_a if current_b is None else check_current(current_b)

    # Resolve the inputs, since ngspice runs in folder
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    print(f"{NAME}: {spec.name} at {current_a:g} A and {current_b:g} A", flush=True)
    log = spice.run(offset_deck(spec, header, netlist, current_a, current_b), folder, "offset")
    return read_figures(log, FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="reference pair cell")
    parser.add_argument("--current", type=float, default=DEFAULT_CURRENT,
                        help=f"drain current of each device in A (default {DEFAULT_CURRENT:g})")
    options = parser.parse_args(argv)

    try:
        spec = pair_spec(options.cell)
        current = check_current(options.current)
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        for path in (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])):
            if not path.is_file():
                raise BenchError(f"missing input {path}")
        figures = measure(spec, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          os.environ["SIGNOFF_DIR"], current)
    except (BenchError, SpiceError, kit.KitError) as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {round(value, PRINTED_DECIMALS) + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
