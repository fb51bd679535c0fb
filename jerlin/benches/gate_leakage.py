"""Off current of single gate devices against length, with the full supply across each"""

import argparse
import sys
from pathlib import Path

from jerlin import kit
from jerlin.benches import spice
from jerlin.benches.common import BenchError
from jerlin.benches.spice import SpiceError
from jerlin.benches.width_density import header
from jerlin.devices import DeviceError, DeviceSpec
from jerlin.schematic import device_line

NAME = "gate_leakage"
KINDS = (("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos"))


def devices_of(width, lengths):
    """(short name, length, device) for each kind and length, every device checked as the library draws it"""

    found = []
    for short, kind in KINDS:
        for length in lengths:
            found.append((short, length, DeviceSpec(kind, width, length).check()))
    return found


def off_deck(header_path, width, lengths, vdd):
    """Each NMOS with its drain at vdd and each PMOS with its drain at 0 V, gates at their sources"""

    lines = [f"* off current at {vdd:g} V", f".include {header_path}", f"Vdd vdd 0 {vdd:g}"]
    names = []
    for index, (short, length, device) in enumerate(devices_of(width, lengths)):
        name = f"{short}_{index}"
        names.append(name)
        if short == "nmos":
            lines += [device_line(name, f"d{index}", "0", "0", "0", device), f"V{index} d{index} 0 {vdd:g}"]
        else:
            lines += [device_line(name, f"d{index}", "vdd", "vdd", "vdd", device), f"V{index} d{index} 0 0"]
    lines += [".control", "op"]
    for index, name in enumerate(names):
        sign = "-" if name.startswith("nmos") else ""
        lines += [f"let {name} = {sign}i(V{index})", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def measure(width, lengths, corner, temp, vdd, folder):
    """Off current in nA of each (kind, length)"""

    if not lengths:
        raise BenchError("no lengths to measure")
    header_path = header(folder, corner, temp).resolve()
    deck, names = off_deck(header_path, width, lengths, vdd)
    print(f"{NAME}: {len(names)} devices of W = {width:g} um off at {corner}, {temp:g} C, {vdd:g} V", flush=True)
    values = spice.read_values(spice.run(deck, folder, "off"), names)
    table = {}
    for name, (short, length, _) in zip(names, devices_of(width, lengths)):
        if values[name] <= 0:
            raise BenchError(f"{short} at L = {length:g} um draws {values[name]:g} A, not an off current")
        table[(short, length)] = values[name] * 1e9
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--width", type=float, required=True, help="W in um")
    parser.add_argument("--lengths", type=float, nargs="+", required=True, help="lengths in um")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--temp", type=float, default=85)
    parser.add_argument("--vdd", type=float, default=1.32)
    parser.add_argument("--folder", default="build/gate_leakage", type=Path)
    options = parser.parse_args(argv)

    try:
        table = measure(options.width, options.lengths, options.corner, options.temp, options.vdd, options.folder)
    except (BenchError, SpiceError, DeviceError, kit.KitError) as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        return 1
    for (short, length), current in table.items():
        print(f"{short}_l{length:g}_na = {current:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
