"""Pair offset bench: gate-voltage offset of the two devices, diode-connected at equal currents"""

import argparse
import sys
from pathlib import Path

from jerlin.benches import spice
from jerlin.benches.common import BenchError, check_current, finish, reference_spec, signoff_inputs
from jerlin.layout.pair import PairSpec

NAME = "pair_offset"
DEFAULT_CURRENT = 0.4e-6
FIGURES = ("offset_mv", "vgs_mv")


def pair_spec(name):
    """The reference pair of that name"""

    return reference_spec(name, PairSpec, "pair")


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
    return spice.read_values(log, FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="reference pair cell")
    parser.add_argument("--current", type=float, default=DEFAULT_CURRENT,
                        help=f"drain current of each device in A (default {DEFAULT_CURRENT:g})")
    options = parser.parse_args(argv)

    def measure_all():
        spec = pair_spec(options.cell)
        current = check_current(options.current)
        header, netlist, folder = signoff_inputs()
        return measure(spec, header, netlist, folder, current)

    return finish(NAME, measure_all)

if __name__ == "__main__":
    sys.exit(main())
