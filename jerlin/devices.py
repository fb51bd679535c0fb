"""Device layer: SG13G2 MOS devices from Magic's generators"""

import functools
import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jerlin import kit

# The thick-oxide NMOS serves as a low-leakage switch; its least L is the rule for thick-oxide gates
KINDS = {
    "sg13_lv_nmos": {"short": "nmos", "well": None, "length_rule": "Gat_a", "thick": False,
                     "models": "cornerMOSlv.lib", "polarity": "nmos"},
    "sg13_lv_pmos": {"short": "pmos", "well": "NWell", "length_rule": "Gat_a", "thick": False,
                     "models": "cornerMOSlv.lib", "polarity": "pmos"},
    "sg13_hv_nmos": {"short": "hvnmos", "well": None, "length_rule": "Gat_a3", "thick": True,
                     "models": "cornerMOShv.lib", "polarity": "nmos"},
}
MODEL_FOLDER = Path("libs.tech/ngspice/models")
RANGE_PATTERN = re.compile(r"\b([LW])\s*=\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*um\s*(nmos|pmos)?", re.IGNORECASE)

# Least W and L by rule name: Activ width and GatPoly width of thin-oxide gates
WIDTH_RULE = "Act_a"
LENGTH_RULE = "Gat_a"

MAGIC_SEED = 1729
MAGIC_TIMEOUT = 120

# Magic's generator rounds W and L to 10 nm, so the schematic would no longer match
MAGIC_GRID = 0.01

# Below NARROW_WIDTH Magic's full gate contact comes 0.146 to 0.179 um from the corners of the source and drain
# strips' Metal1 once L passes NARROW_LONGEST, which breaks M1.b. Past that L the generator draws the contact over
# NARROW_COVERAGE percent of the gate, which keeps it at its least size at L = 0.40 um and clears the strips from
# NARROW_SHORTEST on. Below that even the least contact breaks M1.b at W = 0.15 and 0.16 um, and 80 % broke it up
# to L = 0.61 um.
NARROW_WIDTH = 0.25
NARROW_LONGEST = 0.29
NARROW_SHORTEST = 0.40
NARROW_COVERAGE = 60

# Gate contact on the top only, no vias over the gate: the array draws its own
GENERATOR_OPTIONS = "m 1 guard 0 topc 1 botc 0 viagate 0 viasrc 100 viadrn 100 doports 0"


class DeviceError(ValueError):
    """A device that the kit or this library can't draw"""


def read_valid_range(path, polarity):
    """(L range, W range) in um that a model library's header states for one polarity"""

    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"model library {path} is missing")
    found = {}
    header = False
    for line in path.read_text().splitlines():
        if not line.startswith("*"):
            if header:
                break
            continue
        if "valid range for model" in line.lower():
            header = True
        if not header:
            continue
        for name, low, high, which in RANGE_PATTERN.findall(line):
            if which and which.lower() != polarity:
                continue
            try:
                found[name.upper()] = (float(low), float(high))
            except ValueError as error:
                raise DeviceError(f"{path}: can't read the valid range {line.strip()!r}") from error
    if set(found) != {"L", "W"}:
        raise DeviceError(f"{path} states no valid range of L and W for {polarity}")
    return found["L"], found["W"]


@functools.cache
def valid_range(kind, kit_name=kit.KIT):
    """(L range, W range) in um of one finger of a device kind, from the kit's model header"""

    facts = KINDS[kind]
    return read_valid_range(kit.kit_root(kit_name) / MODEL_FOLDER / facts["models"], facts["polarity"])


def _length_text(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


@dataclass(frozen=True)
class DeviceSpec:
    """One MOS unit: kind, finger width and length in um, finger count, and devices in series.

    A unit of stack N is N devices of one finger in series on a common gate, its drain at the first."""

    kind: str
    width: float
    length: float
    fingers: int = 1
    stack: int = 1

    def check(self):
        """Raise DeviceError for a device that can't be drawn or lies outside its model's range, naming the rule"""

        if not isinstance(self.kind, str):
            raise DeviceError(f"device kind must be a name of {', '.join(KINDS)}, not {self.kind!r}")
        if self.kind not in KINDS:
            raise DeviceError(f"unknown device {self.kind!r}: known are {', '.join(KINDS)}")
        for name, value in (("W", self.width), ("L", self.length)):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise DeviceError(f"{name} must be a number in um, not {value!r}")
            if not math.isfinite(value):
                raise DeviceError(f"{name} = {value} um is not a finite number")

        # Keep every finger inside the model's valid range, which the kit's model header states
        lengths, widths = valid_range(self.kind)
        for name, value, (low, high) in (("W", self.width, widths), ("L", self.length, lengths)):
            if not low - 1e-9 <= value <= high + 1e-9:
                hint = "; draw a longer device as a series stack" if name == "L" and value > high else ""
                raise DeviceError(f"{name} = {value} um is outside the valid range of the kit's {self.kind} model, "
                                  f"{name} from {low:g} to {high:g} um a finger{hint}")
        length_rule = KINDS[self.kind]["length_rule"]
        for name, value, rule in (("W", self.width, WIDTH_RULE), ("L", self.length, length_rule)):
            check_size(name, value, kit.rule(rule), rule, self.kind)
        if self.short_contact and self.length < NARROW_SHORTEST - 1e-9:
            raise DeviceError(f"M1.b: Magic's {self.kind} at W = {self.width} um and L = {self.length} um puts its "
                              f"gate contact too near the source and drain strips; below W = {NARROW_WIDTH} um "
                              f"L must be at most {NARROW_LONGEST} um or at least {NARROW_SHORTEST} um")
        for name, value in (("fingers", self.fingers), ("stack", self.stack)):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise DeviceError(f"{name} must be a whole number of 1 or more, not {value!r}")
        if self.stack > 1 and self.fingers > 1:
            raise DeviceError(f"a stack of {self.stack} devices takes one finger a device, not {self.fingers}")
        return self

    @property
    def name(self):
        short = KINDS[self.kind]["short"]
        stack = f"_s{self.stack}" if self.stack > 1 else ""
        return f"{short}_w{_length_text(self.width)}_l{_length_text(self.length)}_f{self.fingers}{stack}"

    @property
    def gates(self):
        """Gate stripes that Magic draws across the unit's Activ"""

        return self.fingers * self.stack

    @property
    def well(self):
        return KINDS[self.kind]["well"]

    @property
    def thick(self):
        return KINDS[self.kind]["thick"]

    @property
    def squares(self):
        return self.width * self.fingers / (self.length * self.stack)

    @property
    def short_contact(self):
        """True for a narrow unit whose full gate contact would break M1.b"""

        return self.width < NARROW_WIDTH - 1e-9 and self.length > NARROW_LONGEST + 1e-9

    def generator(self):
        """Magic generator call; a stack is drawn as one device of a finger a series device"""

        options = f"{GENERATOR_OPTIONS} polycov {NARROW_COVERAGE}" if self.short_contact else GENERATOR_OPTIONS
        return f"sg13g2::{self.kind} w {self.width} l {self.length} nf {self.gates} {options}"


def check_size(label, value, least, rule, kind):
    """Refuse a size in um that is no finite number, lies below least, or is off the 5 nm or Magic's grid"""

    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise DeviceError(f"{label} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise DeviceError(f"{label} = {value} um is not a finite number")
    if value < least - 1e-9:
        raise DeviceError(f"{label} = {value} um is below the kit minimum of {least:g} um for "
                          f"{kind} ({rule.replace('_', '.')})")
    if not kit.on_grid(value):
        raise DeviceError(f"{label} = {value} um is off the {kit.GRID} um grid")
    if not kit.on_grid(value, MAGIC_GRID):
        raise DeviceError(f"{label} = {value} um is off the {MAGIC_GRID} um grid on which "
                          f"Magic's generator draws, so the layout would not match the schematic")


# Straight rppd bar: no guard ring, contacts and no contact bars at the heads (CntB.h1), Metal1 only
RESISTOR_OPTIONS = "m 1 nx 1 dummy 0 guard 0 bar 0 snake 0 full_metal 1 vias 0 doports 0"
RESISTOR_KIND = "rppd"


@dataclass(frozen=True)
class ResistorSpec:
    """One straight rppd bar: width and body length in um"""

    width: float
    length: float

    def check(self):
        """Raise DeviceError for a bar that can't be drawn, naming the rule"""

        check_size("W", self.width, kit.rule("Rppd_a"), "Rppd_a", RESISTOR_KIND)
        check_size("L", self.length, kit.rule("Rppd_e"), "Rppd_e", RESISTOR_KIND)
        return self

    @property
    def name(self):
        return f"{RESISTOR_KIND}_w{_length_text(self.width)}_l{_length_text(self.length)}"

    @property
    def squares(self):
        return self.length / self.width

    def generator(self):
        return f"sg13g2::{RESISTOR_KIND} w {self.width} l {self.length} {RESISTOR_OPTIONS}"


def _magic_script(spec, gds_path):
    return "\n".join([
        f"random seed {MAGIC_SEED}",
        f"set cell [magic::gencell_makecell {spec.generator()}]",
        "load $cell",
        f"gds write {gds_path}",
        "quit -noprompt",
        "",
    ])


def draw(spec, cache_dir, kit_name=kit.KIT):
    """GDS of one device from Magic, cached in cache_dir by its parameters"""

    spec.check()
    rc = kit.magic_rc(kit_name)
    cache_dir = Path(cache_dir).resolve()
    cache_dir.mkdir(parents=True, exist_ok=True)
    target = cache_dir / f"{spec.name}.gds"
    if target.is_file():
        return target

    # Draw in a private folder, then move into the cache in one step
    with tempfile.TemporaryDirectory(dir=cache_dir) as work:
        script = Path(work) / "draw.tcl"
        out = Path(work) / "device.gds"
        script.write_text(_magic_script(spec, out))
        try:
            run = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                cwd=work, capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
        except FileNotFoundError as error:
            raise DeviceError("magic is not on PATH") from error
        except subprocess.TimeoutExpired as error:
            raise DeviceError(f"magic took over {MAGIC_TIMEOUT} s drawing {spec.name}") from error
        if run.returncode != 0 or not out.is_file():
            raise DeviceError(f"magic failed drawing {spec.name}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
        os.replace(out, target)
    return target


@dataclass
class Terminals:
    """Metal of one device in its own cell: drain, source and inner strips, the Metal2 over every strip from left
    to right, gate strips"""

    drains: list
    sources: list
    gates: list
    metal2: list
    activ: db.Box
    bbox: db.Box
    inner: list


def _layer(layout, name):
    layer, datatype = kit.LAYERS[name]
    return layout.layer(layer, datatype)


def load(layout, spec, cache_dir, kit_name=kit.KIT, cell_name=None):
    """Copy a device into layout as cell cell_name (default spec.name), and find its terminals"""

    cell = copy_cell(layout, spec, cache_dir, kit_name, cell_name)
    return cell, terminals(layout, cell, spec.stack)


def copy_cell(layout, spec, cache_dir, kit_name=kit.KIT, cell_name=None):
    """Copy a device drawn by Magic into layout as cell cell_name (default spec.name), without its labels"""

    cell_name = cell_name or spec.name
    cell = layout.cell(cell_name)
    if cell is None:
        source = db.Layout()
        source.read(str(draw(spec, cache_dir, kit_name)))
        top = source.top_cell()
        if top is None:
            raise DeviceError(f"magic wrote no cell for {spec.name}")

        # Drop Magic's terminal labels, which would name nets in the flattened array
        for index in source.layer_indexes():
            for shape in list(top.shapes(index).each(db.Shapes.STexts)):
                top.shapes(index).erase(shape)

        cell = layout.create_cell(cell_name)
        cell.copy_tree(top)
    return cell


def terminals(layout, cell, stack=1):
    """Metal1 strips over Activ alternate drain and source from the left; strips above are gates.

    In a stack the first strip is the drain, the last the source, and those between are inner nodes."""

    activ = db.Region(cell.begin_shapes_rec(_layer(layout, "Activ"))).merged()
    metal = db.Region(cell.begin_shapes_rec(_layer(layout, "Metal1"))).merged()
    metal2 = db.Region(cell.begin_shapes_rec(_layer(layout, "Metal2"))).merged()
    if activ.is_empty() or metal.is_empty():
        raise DeviceError(f"{cell.name} has no Activ or no Metal1")
    active_box = activ.bbox()
    strips = sorted((polygon.bbox() for polygon in metal.each()
                     if polygon.bbox().top <= active_box.top), key=lambda box: box.left)
    gates = sorted((polygon.bbox() for polygon in metal.each()
                    if polygon.bbox().bottom >= active_box.top), key=lambda box: box.left)
    if len(strips) < 2 or not gates:
        raise DeviceError(f"{cell.name}: found {len(strips)} source and drain strips and {len(gates)} gate strips")

    # Pair each strip with the Metal2 that Magic drew over it
    covers = []
    for strip in strips:
        over = [polygon.bbox() for polygon in metal2.each() if polygon.bbox().overlaps(strip)]
        if len(over) != 1:
            raise DeviceError(f"{cell.name}: {len(over)} Metal2 shapes over the strip at {strip}, expected one")
        covers.append(over[0])
    if stack > 1:
        if len(strips) != stack + 1:
            raise DeviceError(f"{cell.name}: {len(strips)} strips for a stack of {stack}, expected {stack + 1}")
        return Terminals(drains=strips[:1], sources=strips[-1:], gates=gates, metal2=covers, activ=active_box,
                         bbox=cell.bbox(), inner=strips[1:-1])
    return Terminals(drains=strips[0::2], sources=strips[1::2], gates=gates, metal2=covers,
                     activ=active_box, bbox=cell.bbox(), inner=[])
