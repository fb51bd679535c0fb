"""Pieces that every command bench shares"""

import argparse
import math
import os
import sys
from pathlib import Path

from jerlin import cells, kit
from jerlin.benches.spice import SpiceError

LARGEST_CURRENT = 10e-6
SIGNOFF_INPUTS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

# Figures print to 1e-4 of their unit. A mismatch-free zero then prints as 0 rather than as 1e-10,
# which signoff would take for a figure missing its unit's prefix
PRINTED_DECIMALS = 4


class BenchError(RuntimeError):
    """A bench that can't measure what it was asked"""


def check_current(value):
    """A current in A, finite and in (0, 10 uA]"""

    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BenchError(f"current {value!r} is not a finite number of A")
    if not 0 < value <= LARGEST_CURRENT:
        raise BenchError(f"current {value:g} A is outside (0, {LARGEST_CURRENT:g}] A")
    return float(value)


def reference_spec(name, kind, noun):
    """The reference cell of that name, which must be a spec of kind"""

    spec = cells.reference().get(name)
    if spec is None:
        raise BenchError(f"unknown cell {name!r}")
    if not isinstance(spec, kind):
        raise BenchError(f"{name} is a {type(spec).__name__}, not a {noun}")
    return spec


def signoff_inputs(*extra):
    """Header, netlist and run folder that signoff hands over, each input and extra path checked"""

    missing = [name for name in SIGNOFF_INPUTS if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (os.environ[name] for name in SIGNOFF_INPUTS)
    for path in (Path(header), Path(netlist), *extra):
        if not path.is_file():
            raise BenchError(f"missing input {path}")
    return header, netlist, folder


def signoff_vdd(required=False):
    """SIGNOFF_VDD in V; None when unset, unless required"""

    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        if required:
            raise BenchError("not run by signoff: SIGNOFF_VDD unset")
        return None
    try:
        vdd = float(text)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD = {text!r} is not a number") from error
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD = {text!r} is not a supply voltage")
    return vdd


def signoff_temp():
    """SIGNOFF_TEMP in C"""

    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise BenchError("not run by signoff: SIGNOFF_TEMP unset")
    try:
        temp = float(text)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_TEMP = {text!r} is not a number") from error
    if not math.isfinite(temp):
        raise BenchError(f"SIGNOFF_TEMP = {text!r} is not a temperature")
    return temp


def finish(name, measure):
    """Print the figures that measure() returns and give 0, or print its error on one line and give 1"""

    try:
        figures = measure()
    except (BenchError, SpiceError, kit.KitError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def print_figures(figures):
    """Each figure as 'name = value', rounded to PRINTED_DECIMALS"""

    for name, value in figures.items():
        print(f"{name} = {round(value, PRINTED_DECIMALS) + 0.0:.6g}")


def run_at_supply(name, description, measure, argv=None):
    """The command of a bench with no options of its own: measure(header, netlist, folder, vdd) at signoff's
    supply, its figures printed by finish"""

    argparse.ArgumentParser(description=description).parse_args(argv)

    def run():
        header, netlist, folder = signoff_inputs()
        return measure(header, netlist, folder, signoff_vdd(required=True))

    return finish(name, run)
