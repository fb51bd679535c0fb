"""Decoder bench: every code at transistor level against the thermometer model, output margins and supply current"""

import argparse
import math
import re
import sys
from pathlib import Path

from jerlin import cells
from jerlin.benches import spice
from jerlin.benches.bias import DRAIN_VOLTS
from jerlin.benches.common import BenchError, finish, reference_spec, signoff_inputs, signoff_vdd
from jerlin.layout.decoder import GROUND, SUPPLY, DecoderSpec, evaluate
from jerlin.schematic import device_line

NAME = "decoder"

# An output on the wrong side of half the swing is a wrong output
WRONG_SHARE = 0.5

# Off branches from the output to the rail in the network that is off, when the output is high and when it is low.
# A stack of off devices in series counts as one branch.
OFF_BRANCHES = {"inv": (1, 1), "nand2": (1, 2), "nor2": (2, 1), "nand3": (1, 3), "nor3": (3, 1),
                "aoi21": (2, 1), "oai21": (1, 2)}


def thermometer(code, bits):
    """The model: output t_i, i from 1 to 2^bits - 1, is high exactly when the code is at least i"""

    count = 2 ** bits - 1
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= count:
        raise BenchError(f"code {code!r} is outside 0 to {count}")
    return {f"t{index}": code >= index for index in range(1, count + 1)}


def expected_levels(spec, code):
    """High or low for every output of the decoder at code, complements the inverse of their true outputs"""

    levels = thermometer(code, spec.bits)
    if spec.complement:
        levels.update({f"tb{name[1:]}": not high for name, high in list(levels.items())})
    return levels


def input_levels(spec, code, vdd):
    """Voltage of each trim input at code, trim0 the least bit"""

    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < 2 ** spec.bits:
        raise BenchError(f"code {code!r} is outside 0 to {2 ** spec.bits - 1}")
    return {name: vdd if code >> index & 1 else 0.0 for index, name in enumerate(spec.inputs)}


def loads(spec, array=None):
    """Switch parts that load each output, from the sensing cell's segment of the same number"""

    array = array or cells.SENSING_CELL
    parts = {}
    for segment, device in array.switch_parts():
        parts.setdefault(segment, []).append(device)
    found = {}
    for output in spec.outputs:
        segment = f"t{re.fullmatch(r'tb?([0-9]+)', output).group(1)}"
        if segment not in parts:
            raise BenchError(f"{array.name} has no segment {segment} to load {output}")
        found[output] = parts[segment]
    return found


def value_name(code, net):
    return f"c{code:02d}_{net}"


def decoder_deck(spec, header, netlist, vdd):
    """One op a code after altering the inputs that change; each output loaded by its segment's switch parts"""

    levels = input_levels(spec, 0, vdd)
    lines = [f"* {spec.name} at every code, vdd {vdd:g} V", f".include {header}", f".include {netlist}",
             f"Xdut {' '.join(spec.ports)} {spec.name}", f"V{SUPPLY} {SUPPLY} 0 {vdd:g}", f"V{GROUND} {GROUND} 0 0",
             f"Vswitch switch 0 {DRAIN_VOLTS}"]
    lines += [f"V{name} {name} 0 {level:g}" for name, level in levels.items()]
    count = 0
    for output, devices in loads(spec).items():
        for device in devices:
            count += 1
            lines.append(device_line(f"L{count}", "switch", output, "switch", GROUND, device))
    lines.append(".control")
    for code in range(2 ** spec.bits):
        wanted = input_levels(spec, code, vdd)
        lines += [f"alter V{name} dc = {level:g}" for name, level in wanted.items() if levels[name] != level]
        levels = wanted
        lines.append("op")
        for output in spec.outputs:
            lines += [f"let {value_name(code, output)} = v({output})", f"print {value_name(code, output)}"]
        lines += [f"let {value_name(code, 'supply')} = -i(V{SUPPLY})", f"print {value_name(code, 'supply')}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def output_error_pct(level, high, vdd):
    """Distance of an output from the rail it must sit on, in % of the swing vdd"""

    if not isinstance(level, (int, float)) or isinstance(level, bool) or not math.isfinite(level):
        raise BenchError(f"output level {level!r} V is not a finite number")
    return 100 * ((vdd - level) if high else level) / vdd


def is_wrong(level, high, vdd):
    """True where an output lies on the wrong side of half the swing; exactly half counts as wrong"""

    return output_error_pct(level, high, vdd) >= 100 * WRONG_SHARE


def worst(entries):
    """The (value, key) of largest value, the first one on a tie"""

    entries = list(entries)
    if not entries:
        raise BenchError("nothing to pick the worst from")
    return max(entries, key=lambda entry: entry[0])


def judge(spec, values, vdd):
    """Wrong outputs, the worst output error with its code and output, and the largest supply current with its code"""

    wrong = 0
    errors = []
    supplies = []
    for code in range(2 ** spec.bits):
        for output, high in expected_levels(spec, code).items():
            level = values[value_name(code, output)]
            wrong += is_wrong(level, high, vdd)
            errors.append((output_error_pct(level, high, vdd), (code, output)))
        current = values[value_name(code, "supply")]
        if not math.isfinite(current) or current < 0:
            raise BenchError(f"supply current {current!r} A at code {code} is not a positive current")
        supplies.append((current, code))
    error, (error_code, error_output) = worst(errors)
    supply, supply_code = worst(supplies)
    return {"wrong": wrong, "error_pct": error, "error_code": error_code, "error_output": error_output,
            "supply": supply, "supply_code": supply_code}


def figures_from(spec, values, vdd):
    """Printed figures: wrong outputs, worst margin in % of the swing, largest supply current in nA"""

    found = judge(spec, values, vdd)
    return {"wrong_outputs": found["wrong"], "margin_pct": found["error_pct"], "margin_code": found["error_code"],
            "supply_na": found["supply"] * 1e9, "supply_code": found["supply_code"]}


def value_names(spec):
    return [value_name(code, net) for code in range(2 ** spec.bits) for net in (*spec.outputs, "supply")]


def simulate(spec, header, netlist, folder, vdd):
    """Printed values of every code as a dict"""

    if not isinstance(spec, DecoderSpec):
        raise BenchError(f"{spec!r} is not a decoder")

    # Resolve the inputs, since ngspice runs in folder
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    print(f"{NAME}: {spec.name} at {2 ** spec.bits} codes, {len(spec.outputs)} outputs, vdd {vdd:g} V", flush=True)
    log = spice.run(decoder_deck(spec, header, netlist, vdd), folder, "codes")
    return spice.read_values(log, value_names(spec))


def measure(spec, header, netlist, folder, vdd):
    """Figures of the bench as a dict"""

    return figures_from(spec, simulate(spec, header, netlist, folder, vdd), vdd)


def hand_leakage(spec, code, nmos_off, pmos_off):
    """Supply current by hand: each gate's off branches times one device's off current in A"""

    levels = input_levels(spec, code, 1.0)
    values = evaluate(spec.gates(), {name: level > 0 for name, level in levels.items()})
    total = 0.0
    for gate in spec.gates():
        high, low = OFF_BRANCHES[gate.kind]
        total += high * nmos_off if values[gate.output] else low * pmos_off
    return total


def off_current_deck(header, spec, vdd):
    """One NMOS and one PMOS of the gates, each off with vdd across it"""

    return "\n".join([
        "* off current of one gate device of each kind", f".include {header}",
        device_line("n", "dn", "0", "0", "0", spec.unit), device_line("p", "dp", "vdd", "vdd", "vdd", spec.pull_up),
        f"Vdd vdd 0 {vdd:g}", f"Vdn dn 0 {vdd:g}", "Vdp dp 0 0", ".control", "op",
        "let nmos_off = -i(Vdn)", "print nmos_off", "let pmos_off = i(Vdp)", "print pmos_off", ".endc", ".end", ""])


def off_currents(spec, header, folder, vdd):
    """(NMOS, PMOS) off current in A of one gate device at vdd"""

    log = spice.run(off_current_deck(Path(header).resolve(), spec, vdd), folder, "off")
    values = spice.read_values(log, ["nmos_off", "pmos_off"])
    return values["nmos_off"], values["pmos_off"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="reference decoder cell")
    options = parser.parse_args(argv)

    def measure_all():
        spec = reference_spec(options.cell, DecoderSpec, "decoder")
        loads(spec)
        header, netlist, folder = signoff_inputs()
        return measure(spec, header, netlist, folder, signoff_vdd(required=True))

    return finish(NAME, measure_all)


if __name__ == "__main__":
    sys.exit(main())
