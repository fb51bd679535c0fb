"""Kit facts for IHP SG13G2"""

import os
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
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
}

# Rules drawn against, in um, from the kit's DRC rule table
CONTACT_SIZE = 0.16
VIA_SIZE = 0.19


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


def on_grid(value):
    """True when a length in um lies on the manufacturing grid"""

    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6
