"""Sensor trim bench: Isense/Iref at all 32 codes at 27 C and the trim search"""

import math
import sys

from jerlin import calibration, cells
from jerlin.benches import spice, tsense
from jerlin.benches.common import BenchError, run_at_supply

NAME = "trim"
CODES = 32
SENSING = cells.SENSING_CELL_2X10
ARRAY_PATH = "xsensing.xarray"

# The target ratio at 27 C: the middle on a log scale of the window that all 15 crossings reach, between the
# largest ratio at code 0 (0.1924 at ff, rppd wcs) and the least at code 31 (0.2742 at ss, rppd wcs), from
#   signoff sim signoff/tsense.toml trim --schematic --corner CORNER
# at every crossing, with this bench added to commit 8d7da36. The window's ends do not depend on the target.
TARGET_RATIO = 0.2297


def segment_devices(spec=SENSING):
    """Path below the sensor of every sense device of each segment, base first, from the cell's own instances"""

    suffix = "s1" if spec.unit.stack > 1 else ""
    found = {}
    for instance, role, name, _ in spec.instances():
        if role == "sense":
            found.setdefault(name, []).append(f"{ARRAY_PATH}.x{instance.lower()}{suffix}")
    names = [name for name, _ in spec.segments]
    if list(found) != names or len(names) != CODES:
        raise BenchError(f"{spec.name} has segments {list(found)}, expected a base and {CODES - 1} trims")
    return [found[name] for name in names]


def trim_deck(header, netlist, vdd, segments):
    """Operating points at code 31, with the current of every sense device, and at code 0"""

    lines = tsense.circuit(header, netlist, vdd, CODES - 1) + [".control", tsense.OP_METHOD, "op",
                                                                *tsense.point_lines("top")]
    for index, paths in enumerate(segments):
        for number, path in enumerate(paths):
            lines += [f"let segment_{index}_{number} = abs(@n.xdut.{path}.nsg13_lv_nmos[ids])",
                      f"print segment_{index}_{number}"]
    lines += [*tsense.set_point(vdd, 0), "op", *tsense.point_lines("bottom"), ".endc", ".end", ""]
    return "\n".join(lines)


def code_ratios(segment_currents, ratio_bottom, ratio_top):
    """Isense/Iref at every code from the segments' currents at code 31 and the ratios at codes 0 and 31.

    The tap and the cascoded drain hold every sense device where it is whatever the code, so the array carries the
    base and the segments switched on. The ratio per unit of array current is taken from the two end codes and
    carried between them in proportion to the array's current, which folds in the off segments' leakage and the
    isense mirror's drift with current."""

    for current in segment_currents:
        if not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
            raise BenchError(f"segment current {current!r} is not a positive current")
    for ratio in (ratio_bottom, ratio_top):
        if not math.isfinite(ratio) or ratio <= 0:
            raise BenchError(f"end ratio {ratio!r} is not a positive number")
    if len(segment_currents) != CODES:
        raise BenchError(f"{len(segment_currents)} segment currents, expected {CODES}")
    array = [sum(segment_currents[:code + 1]) for code in range(CODES)]
    bottom_share = ratio_bottom / array[0]
    top_share = ratio_top / array[-1]
    span = array[-1] - array[0]
    return [current * (bottom_share + (top_share - bottom_share) * (current - array[0]) / span)
            for current in array]


def trim_figures(ratios, iref, target=TARGET_RATIO):
    """The trim search at the target with the sense density and equation 11's TCC at its code"""

    try:
        found = calibration.calibrate(ratios, target, [ratio * iref for ratio in ratios])
    except calibration.CalibrationError as error:
        raise BenchError(f"calibration: {error}") from error
    trim = found.trim
    return {"ratio_error_pct": trim.ratio_error_pct, "code": trim.code, "residual_pct": trim.residual_pct,
            "half_step_pct": trim.half_step_pct, "in_range": int(trim.in_range), "density_na": found.density_na,
            "tcc_eq11_pct_per_k": found.tcc_pct_per_k, "ratio_code0": ratios[0], "ratio_code15": ratios[15],
            "ratio_code31": ratios[-1], "range": ratios[-1] / ratios[0]}


def measure(header, netlist, folder, vdd):
    segments = segment_devices()
    print(f"{NAME}: operating points at codes 31 and 0 at {vdd:g} V, {sum(map(len, segments))} sense devices",
          flush=True)
    log = spice.run(trim_deck(header, netlist, vdd, segments), folder, NAME)
    names = [f"{name}_{tag}" for tag in ("top", "bottom") for name in tsense.POINT_FIGURES]
    names += [f"segment_{index}_{number}" for index, paths in enumerate(segments) for number in range(len(paths))]
    values = spice.read_values(log, names)
    for tag in ("top", "bottom"):
        tsense.check_point(values, tag)
    currents = [sum(values[f"segment_{index}_{number}"] for number in range(len(paths)))
                for index, paths in enumerate(segments)]
    ratios = code_ratios(currents, values["isense_bottom"] / values["iref_bottom"],
                         values["isense_top"] / values["iref_top"])
    figures = trim_figures(ratios, values["iref_top"])
    print(f"{NAME}: code {figures['code']}, residual {figures['residual_pct']:+.3f} %, half the largest step "
          f"{figures['half_step_pct']:.3f} %", flush=True)
    return figures


def main(argv=None):
    return run_at_supply(NAME, __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
