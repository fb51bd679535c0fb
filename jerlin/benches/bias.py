"""Array bias bench: current per square and one unit's current at the sensing bias"""

import argparse
import math
import sys
from pathlib import Path

from jerlin import cells
from jerlin.benches import spice
from jerlin.benches.common import BenchError, signoff_inputs
from jerlin.benches.spice import SpiceError
from jerlin.schematic import device_line

DENSITY_TARGET_NA = 22.5
DRAIN_VOLTS = 0.25

# The sweep starts below 0 V: at ff and 85 C the gate for 22.5 nA per square falls to a few mV
SWEEP_VOLTS = (-0.3, 0.8, 0.002)


def squares(spec, units):
    return units * spec.unit.squares


def gate_for_density(rows, unit_squares, target_na):
    """Gate voltage where the swept current per square first reaches target_na, ln(I) linear between points"""

    if unit_squares <= 0:
        raise BenchError(f"unit squares must be positive, not {unit_squares}")
    target = target_na * 1e-9 * unit_squares
    previous = None
    for gate, current in rows:
        if current <= 0:
            raise BenchError(f"current {current} A at {gate} V is not positive")
        if previous and previous[1] < target <= current:
            low_gate, low_current = previous
            share = (math.log(target) - math.log(low_current)) / (math.log(current) - math.log(low_current))
            return low_gate + share * (gate - low_gate)
        previous = (gate, current)
    raise BenchError(f"the sweep never crosses {target_na} nA per square "
                     f"({rows[0][1]:.3g} A to {rows[-1][1]:.3g} A)")


def search_deck(header, unit):
    start, stop, step = SWEEP_VOLTS
    return "\n".join([
        "* unit bias search, mismatch off",
        f".include {header}",
        device_line("ref", "d", "g", "0", "0", unit, extra="mm_ok=0"),
        f"Vd d 0 {DRAIN_VOLTS}",
        "Vg g 0 0",
        ".control",
        f"dc Vg {start} {stop} {step}",
        "let current = -i(Vd)",
        "wrdata sweep.txt current",
        ".endc",
        ".end",
        ""])


def search_gate(header, unit, folder, target_na=DENSITY_TARGET_NA):
    """Gate at which a mismatch-free device of the unit's size carries target_na per square"""

    spice.run(search_deck(header, unit), folder, "search")
    sweep = spice.read_columns(Path(folder) / "sweep.txt", 2)
    return gate_for_density(sweep, unit.squares, target_na)


def array_deck(header, netlist, spec, gate):
    lines = [f"* {spec.name} at {DRAIN_VOLTS} V drain", f".include {header}", f".include {netlist}",
             f"Xdut {' '.join(spec.ports)} {spec.name}"]
    for net in spec.drain_nets:
        lines.append(f"V{net} {net} 0 {DRAIN_VOLTS}")
    lines += [f"Vg g 0 {gate:.6f}", "Vs s 0 0", "Vb b 0 0", ".control", "op"]
    for net in spec.drain_nets:
        lines.append(f"let current_{net} = -i(V{net})")
    lines.append("print " + " ".join(f"current_{net}" for net in spec.drain_nets))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def segment_currents(header, netlist, spec, gate, folder, name):
    """Drain current of each segment in A"""

    log = spice.run(array_deck(header, netlist, spec, gate), folder, name)
    names = [f"current_{net}" for net in spec.drain_nets]
    values = spice.read_values(log, names)
    return {net: values[f"current_{net}"] for net in spec.drain_nets}


def measure(spec, unit_segment, header, extracted, schematic, folder):
    """Figures of the bench as a dict"""

    if spec.unit.well:
        raise BenchError(f"{spec.name}: the bench biases NMOS arrays only")
    units = dict(spec.segments)
    if units.get(unit_segment) != 1:
        raise BenchError(f"segment {unit_segment!r} of {spec.name} is not a single unit")

    # Find the gate bias on a mismatch-free unit
    print(f"array_bias: searching the gate for {DENSITY_TARGET_NA} nA per square", flush=True)
    gate = search_gate(header, spec.unit, folder)

    # Measure the extracted and the schematic array at that bias
    print(f"array_bias: gate {gate * 1000:.2f} mV, measuring extracted and schematic arrays", flush=True)
    total_squares = squares(spec, sum(units.values()))
    extracted_currents = segment_currents(header, extracted, spec, gate, folder, "extracted")
    schematic_currents = segment_currents(header, schematic, spec, gate, folder, "schematic")
    density = sum(extracted_currents.values()) / total_squares * 1e9
    density_schematic = sum(schematic_currents.values()) / total_squares * 1e9
    return {
        "vg_mv": gate * 1000,
        "density_na": density,
        "density_schematic_na": density_schematic,
        "density_error_pct": 100 * (density / density_schematic - 1),
        "unit_na": extracted_currents[f"d_{unit_segment}"] * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="reference array cell")
    parser.add_argument("--unit-segment", required=True, help="segment of one unit whose current is reported")
    parser.add_argument("--schematic", help="schematic netlist (default build/primitives/CELL.spice)")
    options = parser.parse_args(argv)

    try:
        spec = cells.reference().get(options.cell)
        if spec is None:
            raise BenchError(f"unknown cell {options.cell!r}")
        schematic = Path(options.schematic or f"build/primitives/{spec.name}.spice").resolve()
        header, netlist, folder = signoff_inputs(schematic)
        figures = measure(spec, options.unit_segment, header, netlist, schematic, folder)
    except (BenchError, SpiceError) as error:
        print(f"array_bias: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
