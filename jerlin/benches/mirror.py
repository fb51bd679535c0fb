"""Mirror ratio bench: output over input current, and the cascoded output's compliance"""

import argparse
import math
import sys
from pathlib import Path

from jerlin.benches import spice
from jerlin.benches.common import BenchError, check_current, finish, reference_spec, signoff_inputs, signoff_vdd
from jerlin.layout.mirror import MirrorSpec

NAME = "mirror_ratio"
DEFAULT_OUTPUT = 0.5

# The cascode gate sits this far from the input by default, which leaves about as much across the
# mirror device. An NMOS mirror in weak inversion has too little VGS for that and takes less
CASCODE_OFFSET = 0.25
LARGEST_OFFSET = 0.5

# Compliance output levels
COMPLIANCE_FLOOR = 0.4
COMPLIANCE_HEADROOM = 0.45


def check_currents(values):
    """Input currents in A, each checked, in rising order"""

    currents = [check_current(value) for value in values]
    if not currents:
        raise BenchError("no input current given")
    if any(low >= high for low, high in zip(currents, currents[1:])):
        raise BenchError(f"currents {', '.join(f'{value:g}' for value in currents)} A do not rise")
    return currents


def check_output(value, vdd=None):
    """An output voltage in V, finite, above 0 and below vdd where vdd is known"""

    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BenchError(f"output {value!r} is not a finite number of V")
    if value <= 0 or (vdd is not None and value >= vdd):
        top = f"{vdd:g}" if vdd is not None else "vdd"
        raise BenchError(f"output {value:g} V is outside (0, {top}) V")
    return float(value)


def check_compliance(spec, headroom):
    """A compliance headroom in V, on a cascoded PMOS mirror only"""

    if not spec.cascode:
        raise BenchError(f"{spec.name} has no cascode, so the compliance check does not apply")
    if not spec.unit.well:
        raise BenchError(f"{spec.name}: the compliance check measures PMOS mirrors only")
    if not isinstance(headroom, (int, float)) or not math.isfinite(headroom) or headroom <= 0:
        raise BenchError(f"compliance headroom {headroom!r} is not a positive number of V")
    return float(headroom)


def mirror_spec(name):
    """The reference mirror of that name"""

    return reference_spec(name, MirrorSpec, "mirror")


def worst_error(errors):
    """The signed error of largest magnitude, the first one on a tie"""

    if not errors:
        raise BenchError("no ratio errors to pick from")
    return max(errors, key=abs)


def ratio_expression(spec, current):
    """Output over input current, the output current flowing into Vout for PMOS and out of it for NMOS"""

    sign = "" if spec.unit.well else "-"
    return f"{sign}i(Vout) / {current:.9g}"


def check_offset(value):
    """A cascode offset in V, finite and in (0, 0.5]"""

    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BenchError(f"cascode offset {value!r} is not a finite number of V")
    if not 0 < value <= LARGEST_OFFSET:
        raise BenchError(f"cascode offset {value:g} V is outside (0, {LARGEST_OFFSET:g}] V")
    return float(value)


def circuit_lines(spec, header, netlist, current, output, offset=CASCODE_OFFSET):
    """Deck lines up to .control, with the mirror, its input current, the cascode bias and Vout"""

    ports = {"in": "in", "out": "out", "cas": "cas"}
    lines = [f"* {spec.name} ratio", f".include {header}", f".include {netlist}"]
    if spec.unit.well:
        # Draw the input current out of in, with source and body on the supply
        ports.update(s="vdd", b="vdd", sub="0")
        lines += ["Vdd vdd 0 {vdd}", f"Iin in 0 dc {current:.9g}"]
        shift = -offset
    else:
        ports.update(s="0", b="0")
        lines.append(f"Iin 0 in dc {current:.9g}")
        shift = offset
    lines.append(f"Xdut {' '.join(ports[port] for port in spec.ports)} {spec.name}")
    if spec.cascode:
        lines += ["Ecas cas shift in 0 1", f"Vshift shift 0 dc {shift:g}"]
    lines.append(f"Vout out 0 dc {output:.9g}")
    return lines


def ratio_deck(spec, header, netlist, currents, output, headroom=None, offset=CASCODE_OFFSET):
    """One op a current, then the two compliance levels at the last current where asked"""

    lines = circuit_lines(spec, header, netlist, currents[0], output, offset) + [".control"]
    for index, current in enumerate(currents, 1):
        if index > 1:
            lines.append(f"alter Iin dc = {current:.9g}")
        lines += ["op", f"let ratio_{index} = {ratio_expression(spec, current)}", f"print ratio_{index}"]
    if headroom is not None:
        last = ratio_expression(spec, currents[-1])
        lines += [f"alter Vout dc = {COMPLIANCE_FLOOR:g}", "op", f"let ratio_floor = {last}", "print ratio_floor",
                  f"let level = v(vdd) - {headroom:g}", "alter Vout dc = $&level", "op",
                  f"let ratio_ceiling = {last}", "print ratio_ceiling"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(spec, header, netlist, folder, currents, output=DEFAULT_OUTPUT, headroom=None, offset=CASCODE_OFFSET):
    """Figures of the bench as a dict, errors in % of the nominal ratio"""

    if not isinstance(spec, MirrorSpec):
        raise BenchError(f"{spec!r} is not a mirror")
    currents = check_currents(currents)
    output = check_output(output)
    offset = check_offset(offset)
    if headroom is not None:
        headroom = check_compliance(spec, headroom)

    # Resolve the inputs, since ngspice runs in folder
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    listed = ", ".join(f"{current:g}" for current in currents)
    print(f"{NAME}: {spec.name} at {listed} A, output at {output:g} V", flush=True)
    log = spice.run(ratio_deck(spec, header, netlist, currents, output, headroom, offset), folder, "ratio")
    names = [f"ratio_{index}" for index in range(1, len(currents) + 1)]
    if headroom is not None:
        names += ["ratio_floor", "ratio_ceiling"]
    values = spice.read_values(log, names)

    # Compare each ratio with the nominal one
    nominal = spec.output_units / spec.input_units
    errors = [100 * (values[f"ratio_{index}"] / nominal - 1) for index in range(1, len(currents) + 1)]
    figures = {"error_low_pct": errors[0], "error_high_pct": errors[-1], "ratio_error_pct": worst_error(errors)}
    if headroom is not None:
        if values["ratio_floor"] <= 0:
            raise BenchError(f"ratio {values['ratio_floor']:g} at {COMPLIANCE_FLOOR:g} V output is not positive")
        figures["compliance_change_pct"] = 100 * (values["ratio_ceiling"] / values["ratio_floor"] - 1)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="reference mirror cell")
    parser.add_argument("--currents", type=float, nargs="+", required=True, help="input currents in A, rising")
    parser.add_argument("--output", type=float, default=DEFAULT_OUTPUT,
                        help=f"output voltage in V (default {DEFAULT_OUTPUT:g})")
    parser.add_argument("--cascode-offset", type=float, default=CASCODE_OFFSET,
                        help=f"cascode gate from the input in V (default {CASCODE_OFFSET:g})")
    parser.add_argument("--compliance", action="store_true",
                        help=f"ratio change from {COMPLIANCE_FLOOR:g} V to vdd - {COMPLIANCE_HEADROOM:g} V output")
    options = parser.parse_args(argv)

    def measure_all():
        spec = mirror_spec(options.cell)
        check_currents(options.currents)
        vdd = signoff_vdd()
        check_output(options.output, vdd)
        check_offset(options.cascode_offset)
        headroom = check_compliance(spec, COMPLIANCE_HEADROOM) if options.compliance else None
        if headroom is not None and vdd is not None and vdd - headroom <= COMPLIANCE_FLOOR:
            raise BenchError(f"vdd - {headroom:g} V at vdd = {vdd:g} V is not above {COMPLIANCE_FLOOR:g} V")
        header, netlist, folder = signoff_inputs()
        return measure(spec, header, netlist, folder, options.currents, options.output, headroom,
                       options.cascode_offset)

    return finish(NAME, measure_all)

if __name__ == "__main__":
    sys.exit(main())
