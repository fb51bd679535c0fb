"""Switched array bench: drain current at each of the 32 trim codes, and the all-off leakage"""

import argparse
import math
import sys
from pathlib import Path

from jerlin.benches import spice
from jerlin.benches.bias import DENSITY_TARGET_NA, DRAIN_VOLTS, search_gate
from jerlin.benches.common import BenchError, finish, reference_spec, signoff_inputs, signoff_vdd
from jerlin.layout.switched import BASE, BASE_GATE, DUMP, SwitchedSpec

NAME = "switched"
CODES = 32


def code_names():
    return [f"current_{code:02d}" for code in range(CODES)]


def trim_ports(spec):
    """Switch-gate ports of the trim segments in segment order, as many as 32 codes need"""

    ports = [name for name in spec.names if name != BASE]
    wanted = CODES - 1 if spec.thermometer else int(math.log2(CODES))
    if len(ports) != wanted:
        kind = "thermometer" if spec.thermometer else "binary"
        raise BenchError(f"{spec.name} has {len(ports)} trim ports, a {kind} array of {CODES} codes needs {wanted}")
    return ports


def trim_levels(spec, code, vdd):
    """Voltage of each trim port at code, vdd on and 0 V off; a steered array's complements the other way"""

    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise BenchError(f"code {code!r} is outside 0 to {CODES - 1}")
    ports = trim_ports(spec)
    if spec.thermometer:
        on = [index < code for index in range(len(ports))]
    else:
        on = [bool(code >> index & 1) for index in range(len(ports))]
    levels = {port: vdd if state else 0.0 for port, state in zip(ports, on)}
    if spec.steering:
        levels.update({spec.complement(port): 0.0 if state else vdd for port, state in zip(ports, on)})
    return levels


def check_code_currents(currents):
    """Drain currents in A, one a code, each finite and positive"""

    currents = list(currents)
    if len(currents) != CODES:
        raise BenchError(f"{len(currents)} currents given, expected one for each of {CODES} codes")
    for code, current in enumerate(currents):
        if not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
            raise BenchError(f"current {current!r} A at code {code} is not positive")
    return [float(current) for current in currents]


def code_steps(currents):
    """Step in % from each code to the next, 31 of them"""

    currents = check_code_currents(currents)
    return [100 * (after / before - 1) for before, after in zip(currents, currents[1:])]


def step_extremes(steps):
    """Largest step, smallest step and the code of the largest, the first one on a tie"""

    if not steps:
        raise BenchError("no steps to pick from")
    largest = max(range(len(steps)), key=lambda code: steps[code])
    return steps[largest], min(steps), largest


def off_share(off_current, first, second):
    """All-off current in % of the smallest trim segment's on current I(1) - I(0).

    A switch that takes current away when on, as a thin-oxide gate leaks into d, makes the share negative,
    which fails the row's lone maximum."""

    for label, value in (("all-off current", off_current), ("I(0)", first), ("I(1)", second)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{label} {value!r} A is not a finite number")
    segment = second - first
    if segment == 0:
        raise BenchError("I(1) equals I(0), so the off share has no reference")
    return 100 * off_current / segment


def code_deck(spec, header, netlist, gate, vdd, leakage=False):
    """One op a code, each after altering the trim sources that change; for leakage codes 0 and 1, then every
    switch to d off. A steered array's dump sits at d's voltage."""

    levels = trim_levels(spec, 0, vdd)
    lines = [f"* {spec.name} at {DRAIN_VOLTS} V drain, every trim code", f".include {header}", f".include {netlist}",
             f"Xdut {' '.join(spec.ports)} {spec.name}", f"Vd d 0 {DRAIN_VOLTS}", f"Vg g 0 {gate:.6f}", "Vs s 0 0",
             "Vb b 0 0", f"V{BASE_GATE} {BASE_GATE} 0 {vdd:g}"]
    if spec.steering:
        lines.append(f"V{DUMP} {DUMP} 0 {DRAIN_VOLTS}")
    lines += [f"V{port} {port} 0 {level:g}" for port, level in levels.items()]
    lines.append(".control")
    for code, name in enumerate(code_names()[:2] if leakage else code_names()):
        wanted = trim_levels(spec, code, vdd)
        lines += [f"alter V{port} dc = {level:g}" for port, level in wanted.items() if levels[port] != level]
        levels = wanted
        lines += ["op", f"let {name} = -i(Vd)", f"print {name}"]
    if leakage:
        lines += [f"alter V{port} dc = 0" for port in [BASE_GATE, *spec.trims]]
        lines += [f"alter V{port} dc = {vdd:g}" for port in spec.complements]
        lines += ["op", "let current_off = -i(Vd)", "print current_off"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(spec, header, netlist, folder, vdd, leakage=False, density_na=DENSITY_TARGET_NA):
    """Figures of the bench as a dict, currents in nA and steps in %"""

    if not isinstance(spec, SwitchedSpec):
        raise BenchError(f"{spec!r} is not a switched array")
    trim_ports(spec)
    if not isinstance(density_na, (int, float)) or not math.isfinite(density_na) or density_na <= 0:
        raise BenchError(f"density {density_na!r} nA per square is not a positive number")

    # Resolve the inputs, since ngspice runs in folder
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    # Find the gate bias on a mismatch-free unit
    print(f"{NAME}: searching the gate for {density_na:g} nA per square", flush=True)
    gate = search_gate(header, spec.unit, folder, density_na)

    # Measure codes 0 and 1 and all switches off for the leakage, else every code
    names = code_names()
    if leakage:
        print(f"{NAME}: gate {gate * 1000:.2f} mV, measuring {spec.name} at codes 0 and 1 and all off, "
              f"vdd {vdd:g} V", flush=True)
        log = spice.run(code_deck(spec, header, netlist, gate, vdd, leakage=True), folder, "leakage")
        values = spice.read_values(log, names[:2] + ["current_off"])
        first, second, off = values[names[0]], values[names[1]], values["current_off"]
        return {"vg_mv": gate * 1000, "unit_on_na": (second - first) * 1e9, "off_pa": off * 1e12,
                "off_share_pct": off_share(off, first, second)}
    print(f"{NAME}: gate {gate * 1000:.2f} mV, measuring {spec.name} at {CODES} codes, vdd {vdd:g} V", flush=True)
    log = spice.run(code_deck(spec, header, netlist, gate, vdd), folder, "codes")
    values = spice.read_values(log, names)
    currents = check_code_currents(values[name] for name in names)

    # Figures
    largest, smallest, largest_code = step_extremes(code_steps(currents))
    figures = {"vg_mv": gate * 1000}
    figures.update({f"{name}_na": current * 1e9 for name, current in zip(names, currents)})
    figures.update({"code15_na": currents[15] * 1e9, "range_ratio": currents[-1] / currents[0],
                    "step_max_pct": largest, "step_min_pct": smallest, "step_max_code": largest_code})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="reference switched array cell")
    parser.add_argument("--density", type=float, default=DENSITY_TARGET_NA,
                        help=f"current per square of the unit in nA at which to bias it (default {DENSITY_TARGET_NA})")
    parser.add_argument("--leakage", action="store_true",
                        help="only the current with every switch off, the base's included, against code 1 less code 0")
    options = parser.parse_args(argv)

    def measure_all():
        spec = reference_spec(options.cell, SwitchedSpec, "switched array")
        trim_ports(spec)
        header, netlist, folder = signoff_inputs()
        return measure(spec, header, netlist, folder, signoff_vdd(required=True), options.leakage, options.density)

    return finish(NAME, measure_all)

if __name__ == "__main__":
    sys.exit(main())
