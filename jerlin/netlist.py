"""The sensor's netlist: xschem's netlist of the schematic with the library cells' subcircuits"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from jerlin import cells, devices, kit
from jerlin.layout.draw import LayoutError
from jerlin.schematic import netlist

SCHEMATIC = Path("xschem/tsense.sch")
RCFILE = Path("xschem/xschemrc")
OUT = Path("build/xschem")
TOP = "tsense"
XSCHEM_TIMEOUT = 120

# Elements a netlist of the sensor may hold: subcircuit instances only, kit devices among them
KIT_DEVICES = (*devices.KINDS, devices.RESISTOR_KIND)
ELEMENT = re.compile(r"^[a-z]", re.IGNORECASE)


class NetlistError(RuntimeError):
    """A netlist that xschem can't write, or that holds what the sensor may not"""


def run_xschem(schematic, rcfile, folder):
    """xschem's netlist of the schematic as a subcircuit, in folder; its text"""

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set top_is_subckt 1",
               "-o", str(folder), str(schematic)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    except FileNotFoundError as error:
        raise NetlistError("xschem is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"xschem took over {XSCHEM_TIMEOUT} s") from error
    path = folder / f"{Path(schematic).stem}.spice"
    if run.returncode != 0 or not path.is_file():
        raise NetlistError(f"xschem wrote no netlist of {schematic} (exit {run.returncode}):\n{run.stderr[-2000:]}")
    return path.read_text()


def logical_lines(text):
    """Lines with their + continuations joined, comments and blank lines dropped"""

    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            found.append(line.strip())
    return found


def subcircuits(text):
    """Names of the subcircuits that a netlist defines"""

    return {line.split()[1] for line in logical_lines(text) if line.lower().startswith(".subckt")}


def check(text, top=TOP):
    """Refuse a netlist with an element that is no subcircuit instance, an instance of a subcircuit that neither the
    netlist nor the kit defines, m= on one of the netlist's own subcircuits, a missing top, or xschem's mark of a
    missing symbol; return the names of the subcircuits it defines"""

    if "IS MISSING" in text:
        raise NetlistError("xschem marks a symbol as missing")
    own = subcircuits(text)
    if top not in own:
        raise NetlistError(f"the netlist defines no subcircuit {top}")
    for line in logical_lines(text):
        if line.startswith("."):
            if line.lower().split()[0] not in (".subckt", ".ends", ".end"):
                raise NetlistError(f"control line {line.split()[0]} in the netlist")
            continue
        if not ELEMENT.match(line):
            raise NetlistError(f"can't read the line {line!r}")
        if line[0].lower() != "x":
            raise NetlistError(f"{line.split()[0]} is an ideal element or a device that is no kit subcircuit: {line!r}")
        words = line.split()
        model = next(word for word in reversed(words) if "=" not in word)
        if model not in own and model not in KIT_DEVICES:
            raise NetlistError(f"{words[0]} instantiates {model}, which neither the netlist nor the kit defines")
        if model in own and any(word.lower().startswith("m=") for word in words):
            raise NetlistError(f"{words[0]} puts m= on the project's own subcircuit {model}; repeat the instance")
    return own


def compose(xschem_text, specs=cells.TSENSE_CELLS):
    """The library cells' subcircuits, then xschem's netlist without its .end"""

    parts = [f"* tsense: the xschem schematic's netlist with the library cells it places, written by "
             f"python3 -m jerlin.netlist"]
    parts += [netlist(spec).rstrip("\n") for spec in specs]
    parts += [line for line in xschem_text.splitlines() if line.strip().lower() != ".end"]
    return "\n".join(parts) + "\n"


def write(schematic=SCHEMATIC, rcfile=RCFILE, out=OUT):
    """Write out/tsense.spice from the schematic; return its path"""

    kit.kit_root()
    text = compose(run_xschem(schematic, rcfile, Path(out) / "raw"))
    check(text)
    path = Path(out) / f"{TOP}.spice"
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--rcfile", type=Path, default=RCFILE)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    try:
        path = write(options.schematic, options.rcfile, options.out)
    except (NetlistError, LayoutError, devices.DeviceError, kit.KitError) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    print(f"netlist: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
