"""Kit facts for IHP SG13G2"""

import functools
import json
import math
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

RULE_TABLE = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")


class KitError(Exception):
    """The kit named is not the one this library draws for, or is not installed"""


def kit_root(kit=KIT):
    """Folder of the kit under PDK_ROOT"""

    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: this library draws only for {KIT}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech").is_dir():
        raise KitError(f"kit {kit} is not installed under {pdk_root}")
    return root


def magic_rc(kit=KIT):
    """The kit's magicrc"""

    path = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise KitError(f"no magicrc for {kit} at {path}")
    return path


@functools.cache
def _rule_table(kit_name):
    path = kit_root(kit_name) / RULE_TABLE
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"can't read the rule table {path}: {error}") from error


def rule(name, kit_name=KIT):
    """A rule value from the kit's rule table by its name, such as M1_b, in um or um2"""

    table = _rule_table(kit_name)
    if name not in table:
        raise KitError(f"rule {name} is not in the rule table of {kit_name}")
    value = table[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"rule {name} of {kit_name} is {value!r}, not a number")
    return float(value)


def on_grid(value, step=GRID):
    """True when a length in um lies on a grid, by default the manufacturing grid"""

    steps = value / step
    return abs(steps - round(steps)) < 1e-6


def corner_parameter(path, section, name):
    """A .param of one .LIB section of a model corner library, as a number"""

    path = Path(path)
    if not path.is_file():
        raise KitError(f"corner library {path} is missing")
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".LIB"] and len(words) > 1:
            current = words[1]
        found = re.match(rf"\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)", line)
        if found and current == section:
            try:
                value = float(found.group(1))
            except ValueError as error:
                raise KitError(f"{path}: {name} of {section} = {found.group(1)!r} is not a number") from error
            if not math.isfinite(value):
                raise KitError(f"{path}: {name} of {section} = {found.group(1)!r} is not a finite number")
            return value
    raise KitError(f"{path} gives no {name} for {section}")
