"""Hand figures of the kit's rppd bars from its model parameters"""

import functools
import math
import re
from pathlib import Path

from jerlin import kit

MODEL_LIBRARY = Path("libs.tech/ngspice/models/resistors_mod_mismatch.lib")
CORNER_LIBRARY = Path("libs.tech/ngspice/models/cornerRES.lib")
CORNERS = ("typ", "bcs", "wcs")
NAME_VALUE = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


class ResistorError(RuntimeError):
    """Model parameters that can't be read"""


def _number(path, name, text):
    try:
        value = float(text)
    except ValueError as error:
        raise ResistorError(f"{path}: {name} = {text!r} is not a number") from error
    if not math.isfinite(value):
        raise ResistorError(f"{path}: {name} = {text!r} is not a finite number")
    return value


def read_model(path, subcircuit="rppd"):
    """Parameters of the subcircuit and its model, name to text, from .subckt to .ends"""

    path = Path(path)
    if not path.is_file():
        raise ResistorError(f"model library {path} is missing")
    found = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            return found
        if inside:
            found.update((name.lower(), value) for name, value in NAME_VALUE.findall(line.split(";")[0]))
    raise ResistorError(f"{path} has no complete subcircuit {subcircuit}")


def read_sheet(path, corner, kind="rppd"):
    """Sheet resistance in ohm per square of one corner of the kit's resistor corner library"""

    try:
        return kit.corner_parameter(path, f"res_{corner}", f"rsh_{kind}")
    except kit.KitError as error:
        raise ResistorError(str(error)) from error


@functools.cache
def kit_model(kit_name=kit.KIT):
    """Numbers of the rppd model that the hand figures use"""

    root = kit.kit_root(kit_name)
    path = root / MODEL_LIBRARY
    found = read_model(path)
    offset = re.fullmatch(r"w\+(\S+)", found.get("weff", ""))
    if offset is None:
        raise ResistorError(f"{path}: weff = {found.get('weff')!r} is not w plus an offset")
    model = {"width_offset_um": _number(path, "weff", offset.group(1)) * 1e6}
    for name in ("xw", "rzspec", "tc1", "tc2", "tc1rc", "smm_rsh", "smm_w", "smm_l"):
        if name not in found:
            raise ResistorError(f"{path} has no {name} for rppd")
        model[name] = _number(path, name, found[name])
    model["sheet"] = {corner: read_sheet(root / CORNER_LIBRARY, corner) for corner in CORNERS}
    return model


def bar_parts(unit, corner="typ", kit_name=kit.KIT):
    """Body and head resistance of one bar in ohm: sheet times squares of the effective width, two contacts"""

    model = kit_model(kit_name)
    if corner not in model["sheet"]:
        raise ResistorError(f"unknown rppd corner {corner!r}: known are {', '.join(CORNERS)}")
    width = unit.width + model["width_offset_um"] + model["xw"]
    body = model["sheet"][corner] * unit.length / width
    heads = 2 * model["rzspec"] / (unit.width * 1e-6)
    return body, heads


def bar_resistance(unit, corner="typ", temp=27.0, kit_name=kit.KIT):
    """Resistance of one bar in ohm at temp in C, the kit's body and contact coefficients about 27 C"""

    model = kit_model(kit_name)
    body, heads = bar_parts(unit, corner, kit_name)
    rise = temp - 27.0
    return body * (1 + model["tc1"] * rise + model["tc2"] * rise ** 2) + heads * (1 + model["tc1rc"] * rise)


def temperature_coefficient_ppm(unit, corner="typ", kit_name=kit.KIT):
    """(R(85 C) - R(0 C)) / (R(27 C) x 85 K), in ppm/K"""

    low, middle, high = (bar_resistance(unit, corner, temp, kit_name) for temp in (0.0, 27.0, 85.0))
    return 1e6 * (high - low) / (middle * 85.0)


def bar_sigma(unit, kit_name=kit.KIT):
    """Relative sigma of one bar's resistance from the kit's local variation of rsh, w and l"""

    model = kit_model(kit_name)
    width = unit.width + model["width_offset_um"] + model["xw"]
    length = unit.length
    sheet = 0.01 * model["smm_rsh"] / math.sqrt(length * width)
    across = model["smm_w"] / math.sqrt(length) / width
    along = model["smm_l"] / math.sqrt(width) / length
    body, heads = bar_parts(unit, kit_name=kit_name)
    return math.sqrt(sheet ** 2 + across ** 2 + along ** 2) * body / (body + heads)


def tap_sigma_pct(spec, count, kit_name=kit.KIT):
    """Sigma of the ratio of a tap after count of the divider's units, in % of the ratio"""

    if not isinstance(count, int) or not 0 < count < spec.units:
        raise ResistorError(f"a tap after {count!r} units lies outside {spec.units} units")
    return 100 * bar_sigma(spec.unit, kit_name) * math.sqrt((spec.units - count) / (count * spec.units))
