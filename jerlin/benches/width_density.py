"""Current per square against width at the sensing bias"""

import argparse
import sys
from pathlib import Path

from jerlin import kit
from jerlin.benches import spice
from jerlin.benches.bias import DENSITY_TARGET_NA, DRAIN_VOLTS, search_gate
from jerlin.benches.common import BenchError
from jerlin.benches.spice import SpiceError
from jerlin.devices import DeviceSpec
from jerlin.schematic import device_line

REFERENCE_WIDTH = 1.0


def header(folder, corner, temp, kit_name=kit.KIT):
    """Model header of one MOS corner and temperature"""

    models = kit.kit_root(kit_name) / "libs.tech" / "ngspice" / "models"
    path = Path(folder) / f"header_{corner}_{temp}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {corner}, {temp} C\n.lib {models / 'cornerMOSlv.lib'} mos_{corner}\n.temp {temp}\n")
    return path


def width_deck(header_path, length, widths, gate, stack=1):
    lines = [f"* current per square at {gate:.6f} V", f".include {header_path}"]
    for index, width in enumerate(widths):
        device = DeviceSpec("sg13_lv_nmos", width, length, stack=stack)
        lines += [device_line(str(index), f"d{index}", "g", "0", "0", device, extra="mm_ok=0"),
                  f"Vd{index} d{index} 0 {DRAIN_VOLTS}"]
    lines += [f"Vg g 0 {gate:.6f}", ".control", "op"]
    lines += [f"let current_{index} = -i(Vd{index})" for index in range(len(widths))]
    lines += ["print " + " ".join(f"current_{index}" for index in range(len(widths))), ".endc", ".end", ""]
    return "\n".join(lines)


def measure(length, widths, corner, temp, folder, stack=1, density_na=DENSITY_TARGET_NA):
    """Gate of the reference width at density_na per square, and the current per square of each width there.
    Each device is a stack of stack devices of L = length."""

    header_path = header(folder, corner, temp)
    reference = DeviceSpec("sg13_lv_nmos", REFERENCE_WIDTH, length, stack=stack).check()
    print(f"width_density: searching the gate of a {REFERENCE_WIDTH:g} um device at {corner}, {temp} C", flush=True)
    gate = search_gate(header_path, reference, folder, density_na)

    print(f"width_density: gate {gate * 1000:.2f} mV, measuring {len(widths)} widths", flush=True)
    log = spice.run(width_deck(header_path, length, widths, gate, stack), folder, "widths")
    values = spice.read_values(log, [f"current_{index}" for index in range(len(widths))])
    return gate, [values[f"current_{index}"] * length * stack / width * 1e9 for index, width in enumerate(widths)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length", type=float, required=True, help="L in um of each device of a stack")
    parser.add_argument("--stack", type=int, default=1, help="devices in series")
    parser.add_argument("--density", type=float, default=DENSITY_TARGET_NA, help="nA per square of the reference width")
    parser.add_argument("--widths", type=float, nargs="+", required=True, help="widths in um")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--folder", default="build/width_density", type=Path)
    options = parser.parse_args(argv)

    try:
        for width in options.widths:
            DeviceSpec("sg13_lv_nmos", width, options.length, stack=options.stack).check()
        gate, densities = measure(options.length, options.widths, options.corner, options.temp, options.folder,
                                  options.stack, options.density)
    except (BenchError, SpiceError, kit.KitError, ValueError) as error:
        print(f"width_density: error: {error}", file=sys.stderr)
        return 1
    print(f"gate_mv = {gate * 1000:.4f}")
    for width, density in zip(options.widths, densities):
        print(f"density_w{width:g}_na = {density:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
