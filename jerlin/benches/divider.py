"""Divider bench: total resistance, tap ratios and the temperature coefficient of R"""

import argparse
import math
import sys
from pathlib import Path

from jerlin.benches import spice
from jerlin.benches.common import BenchError, finish, reference_spec, signoff_inputs
from jerlin.layout.divider import BOTTOM, TOP, DividerSpec

NAME = "divider"

# Across the string the loop's VGS1, near 0.45 V
BIAS_VOLTS = 0.45
TEMPERATURES = (0.0, 85.0)

# The TC divides by R here, whatever temperature the bench itself runs at
REFERENCE_TEMPERATURE = 27.0


def divider_spec(name):
    return reference_spec(name, DividerSpec, "divider")


def divider_deck(spec, header, netlist):
    """BIAS_VOLTS from top to bottom, substrate at 0 V; op at the header's temperature, then at 0 and 85 C and at
    the reference temperature"""

    taps = [name for name, _ in spec.taps]
    lines = [f"* {spec.name} at {BIAS_VOLTS} V", f".include {header}", f".include {netlist}",
             f"Xdut {' '.join(spec.ports)} {spec.name}", f"V{TOP} {TOP} 0 {BIAS_VOLTS}", f"V{BOTTOM} {BOTTOM} 0 0",
             "Vb b 0 0", ".control", "op", f"let current = -i(V{TOP})", "print current"]
    for name in taps:
        lines += [f"let ratio_{name} = (v({name}) - v({BOTTOM})) / (v({TOP}) - v({BOTTOM}))", f"print ratio_{name}"]
    for index, temp in enumerate(TEMPERATURES):
        lines += [f"option temp={temp:g}", "op", f"let current_{index} = -i(V{TOP})", f"print current_{index}"]
    lines += [f"option temp={REFERENCE_TEMPERATURE:g}", "op", f"let current_reference = -i(V{TOP})",
              "print current_reference", ".endc", ".end", ""]
    return "\n".join(lines)


def worst_error(errors):
    """The tap error of largest magnitude, the first one on a tie"""

    if not errors:
        raise BenchError("no tap errors to pick from")
    return max(errors, key=abs)


def temperature_coefficient(resistance, cold, hot):
    """(R(85 C) - R(0 C)) / (R(27 C) x 85 K) in ppm/K, each resistance a positive number of ohm"""

    for label, value in (("R(27 C)", resistance), ("R(0 C)", cold), ("R(85 C)", hot)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{label} = {value!r} ohm is not a positive resistance")
    return 1e6 * (hot - cold) / (resistance * (TEMPERATURES[1] - TEMPERATURES[0]))


def figures_from(spec, values):
    """Figures from the printed values: resistance at the bench's temperature in kohm, ratios, errors in %, TC
    about R(27 C) in ppm/K"""

    currents = [values["current"], values["current_0"], values["current_1"], values["current_reference"]]
    for current in currents:
        if current <= 0:
            raise BenchError(f"current {current:g} A through {spec.name} is not positive")
    resistance, cold, hot, reference = (BIAS_VOLTS / current for current in currents)
    figures = {"resistance_kohm": resistance / 1e3}
    errors = []
    for name, ratio in spec.ratios.items():
        found = values[f"ratio_{name}"]
        errors.append(100 * (found / ratio - 1))
        figures[f"{name}_ratio"] = found
        figures[f"{name}_error_pct"] = errors[-1]
    if errors:
        figures["tap_error_pct"] = worst_error(errors)
    figures["tc_ppm_per_k"] = temperature_coefficient(reference, cold, hot)
    return figures


def measure(spec, header, netlist, folder):
    """Figures of the bench as a dict"""

    if not isinstance(spec, DividerSpec):
        raise BenchError(f"{spec!r} is not a divider")

    # Resolve the inputs, since ngspice runs in folder
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    print(f"{NAME}: {spec.name} at {BIAS_VOLTS} V, then at {TEMPERATURES[0]:g}, {TEMPERATURES[1]:g} and "
          f"{REFERENCE_TEMPERATURE:g} C", flush=True)
    log = spice.run(divider_deck(spec, header, netlist), folder, "divider")
    names = ["current", *(f"ratio_{name}" for name, _ in spec.taps),
             *(f"current_{index}" for index in range(len(TEMPERATURES))), "current_reference"]
    return figures_from(spec, spice.read_values(log, names))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="reference divider cell")
    options = parser.parse_args(argv)

    def measure_all():
        spec = divider_spec(options.cell)
        header, netlist, folder = signoff_inputs()
        return measure(spec, header, netlist, folder)

    return finish(NAME, measure_all)


if __name__ == "__main__":
    sys.exit(main())
