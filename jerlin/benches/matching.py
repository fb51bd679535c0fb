"""Hand mismatch of the kit's MOS devices from its mismatch parameters"""

import functools
import math
import re
from pathlib import Path

from jerlin import kit

MISMATCH_LIBRARY = Path("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
MODEL_PREFIXES = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}
PARAMETER_PATTERN = re.compile(r"(\w+)\s*=\s*(\S+)")


class MatchingError(RuntimeError):
    """Mismatch parameters that can't be read, or a device they don't cover"""


def read_parameters(path):
    """Every .param of a model file as name to its text"""

    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"mismatch parameters {path} are missing")
    found = {}
    for line in path.read_text().splitlines():
        if line.strip().lower().startswith(".param"):
            found.update((name.lower(), value) for name, value in PARAMETER_PATTERN.findall(line.strip()[6:]))
    return found


@functools.cache
def kit_parameters(kit_name=kit.KIT):
    path = kit.kit_root(kit_name) / MISMATCH_LIBRARY
    return path, read_parameters(path)


def parameter(kind, term, kit_name=kit.KIT):
    """One mismatch parameter of a device kind, as in sg13g2_lv_nmos_delvto_mm"""

    prefix = MODEL_PREFIXES.get(kind)
    if prefix is None:
        raise MatchingError(f"no mismatch parameters for {kind!r}: known are {', '.join(MODEL_PREFIXES)}")
    path, found = kit_parameters(kit_name)
    name = f"{prefix}_{term}_mm"
    if name not in found:
        raise MatchingError(f"{path} has no {name}")
    try:
        value = float(found[name])
    except ValueError as error:
        raise MatchingError(f"{path}: {name} = {found[name]!r} is not a number") from error
    if not math.isfinite(value) or value < 0:
        raise MatchingError(f"{path}: {name} = {value} is not a sigma")
    return value


def _instance(unit, units):
    """Width and length in m of one unit, a stack's devices in series counted as one long device"""

    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise MatchingError(f"units must be a whole number of 1 or more, not {units!r}")
    return unit.width * unit.fingers * 1e-6, unit.length * unit.stack * 1e-6


def vt_sigma_mv(unit, units, kit_name=kit.KIT):
    """Sigma of VT in mV of units parallel units"""

    width, length = _instance(unit, units)
    per_unit = parameter(unit.kind, "delvto", kit_name) / math.sqrt(width * length * 1e12)
    return 1000 * per_unit / math.sqrt(units)


def factor_sigma(unit, units, kit_name=kit.KIT):
    """Relative sigma of the current factor (mobility) of units parallel units"""

    width, length = _instance(unit, units)
    per_unit = parameter(unit.kind, "factuo", kit_name) / math.sqrt(width * length * 1e12)
    return per_unit / math.sqrt(units)


def width_sigma(unit, units, kit_name=kit.KIT):
    """Relative sigma of W, hence of the current factor, of units parallel units"""

    width, _ = _instance(unit, units)
    return parameter(unit.kind, "dw", kit_name) / width / math.sqrt(units)


def length_sigma(unit, units, kit_name=kit.KIT):
    """Relative sigma of L, hence of the current factor, of units parallel units"""

    _, length = _instance(unit, units)
    return parameter(unit.kind, "dl", kit_name) / length / math.sqrt(units)


def offset_sigma_mv(spec, gm_over_id, kit_name=kit.KIT):
    """Sigma in mV of the gate-voltage offset of a pair's two devices at equal currents"""

    if not isinstance(gm_over_id, (int, float)) or not math.isfinite(gm_over_id) or gm_over_id <= 0:
        raise MatchingError(f"gm/Id must be a positive number in 1/V, not {gm_over_id!r}")

    # Sum the current-factor terms of one device, then refer them to the gate
    factor = math.hypot(factor_sigma(spec.unit, spec.units, kit_name), width_sigma(spec.unit, spec.units, kit_name),
                        length_sigma(spec.unit, spec.units, kit_name))
    device = math.hypot(vt_sigma_mv(spec.unit, spec.units, kit_name), 1000 * factor / gm_over_id)
    return math.sqrt(2) * device
