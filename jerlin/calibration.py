"""Trim search at 27 C with the sense density and equation 11's TCC at the chosen code"""

import argparse
import csv
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

from jerlin import cells
from jerlin.benches.bias import DRAIN_VOLTS
from jerlin.characterise.report import read_fits
from jerlin.characterise.study import StudyError
from jerlin.kit import KitError
from jerlin.layout.switched import BASE, SwitchedSpec

CODES = 32
TRIM_CELSIUS = 27.0
FITS = Path(__file__).resolve().parent.parent / "characterisation" / "fits.csv"
SENSE_CELL = cells.SENSING_CELL_2X10
FIT_CORNER = "tt"
COLUMNS = ("code", "ratio")
CURRENT_COLUMN = "isense_a"

# The command's status for a target beyond the end codes, given after every line is printed. argparse takes 2.
OUT_OF_RANGE = 3


class CalibrationError(ValueError):
    """An input the calibration can't use"""


@dataclass(frozen=True)
class Trim:
    """Chosen code with its residual, and the largest step between adjacent codes, both in %"""

    code: int
    ratio: float
    target: float
    residual_pct: float
    half_step_pct: float
    step_code: int
    in_range: bool

    @property
    def ratio_error_pct(self):
        return ratio_error_pct(self.residual_pct, self.half_step_pct)


@dataclass(frozen=True)
class Calibration:
    """A trim with the sense density at its code and the TCC that equation 11 gives for that density"""

    trim: Trim
    density_na: float
    tcc_pct_per_k: float
    fit_key: tuple
    inside_fit: bool

    def figures(self):
        return {**trim_figures(self.trim), "density_na_per_square": self.density_na,
                "tcc_pct_per_k": self.tcc_pct_per_k, "tcc_inside_fit": int(self.inside_fit)}


def by_code(values, noun):
    """Values of codes 0 to 31 in code order, each finite, from a mapping of code to value, from (code, value)
    pairs, or from a list of numbers in code order"""

    if hasattr(values, "items"):
        pairs = list(values.items())
    else:
        pairs = list(values)
        if pairs and all(isinstance(value, numbers.Real) for value in pairs):
            pairs = list(enumerate(pairs))
    found = {}
    for pair in pairs:
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise CalibrationError(f"{pair!r} is not a (code, {noun}) pair")
        code, value = pair

        # Refuse a code that is no whole number of 0 to 31, or one given twice
        if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code < CODES:
            raise CalibrationError(f"code {code!r} is not a whole number from 0 to {CODES - 1}")
        if int(code) in found:
            raise CalibrationError(f"code {code} is given twice")

        if not isinstance(value, numbers.Real) or isinstance(value, bool):
            raise CalibrationError(f"{noun} {value!r} at code {code} is not a number")
        if not math.isfinite(value):
            raise CalibrationError(f"{noun} {value} at code {code} is not finite")
        found[int(code)] = float(value)

    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise CalibrationError(f"no {noun} for code {', '.join(str(code) for code in missing)}")
    return [found[code] for code in range(CODES)]


def check_ratios(ratios):
    """Ratios of codes 0 to 31, each positive and each above the one before"""

    ratios = by_code(ratios, "ratio")
    for code, ratio in enumerate(ratios):
        if ratio <= 0:
            raise CalibrationError(f"ratio {ratio:g} at code {code} is not positive")
    for code in range(1, CODES):
        if ratios[code] <= ratios[code - 1]:
            raise CalibrationError(f"the ratio does not rise with code: {ratios[code]:g} at code {code} against "
                                   f"{ratios[code - 1]:g} at code {code - 1}")
    return ratios


def check_target(target):
    if not isinstance(target, numbers.Real) or isinstance(target, bool) or not math.isfinite(target) \
            or target <= 0:
        raise CalibrationError(f"target {target!r} is not a positive finite number")
    return float(target)


def residual_pct(ratio, target):
    return 100 * (ratio / target - 1)


def code_steps(ratios):
    """Step in % from each code to the next, 31 of them"""

    ratios = check_ratios(ratios)
    return [100 * (after / before - 1) for before, after in zip(ratios, ratios[1:])]


def half_largest_step(ratios):
    """Half the largest step in % and the code below it, the lower code on a tie"""

    steps = code_steps(ratios)
    code = max(range(len(steps)), key=lambda index: steps[index])
    return steps[code] / 2, code


def nearest_code(ratios, target):
    """Code whose ratio is nearest the target on a log scale, the lower code on a tie, and whether the 32 codes
    reach the target"""

    ratios = check_ratios(ratios)
    target = check_target(target)
    code = min(range(CODES), key=lambda index: abs(math.log(ratios[index] / target)))
    return code, ratios[0] <= target <= ratios[-1]


def ratio_error_pct(residual, half_step):
    """The residual or half the largest step, whichever is larger in magnitude, the residual on a tie"""

    return residual if abs(residual) >= abs(half_step) else half_step


def search(ratios, target):
    """Trim at the code nearest the target. A target out of reach gives the end code and its residual."""

    ratios = check_ratios(ratios)
    code, in_range = nearest_code(ratios, target)
    half_step, step_code = half_largest_step(ratios)
    return Trim(code=code, ratio=ratios[code], target=float(target), residual_pct=residual_pct(ratios[code], target),
                half_step_pct=half_step, step_code=step_code, in_range=in_range)


def code_squares(spec=SENSE_CELL):
    """W/L (um/um) of the sense devices on at each code: the base and t1 to tc of a thermometer, or the base and
    the segments of the code's set bits of a binary array, bit 0 first"""

    if not isinstance(spec, SwitchedSpec):
        raise CalibrationError(f"{spec!r} is not a switched array")
    trims = [name for name, _ in spec.segments if name != BASE]
    wanted = CODES - 1 if spec.thermometer else int(math.log2(CODES))
    if len(trims) != wanted or len(spec.segments) != wanted + 1:
        kind = "thermometer" if spec.thermometer else "binary"
        raise CalibrationError(f"{spec.name} has {len(trims)} trim segments and {len(spec.segments) - len(trims)} "
                               f"base, a {kind} array of {CODES} codes needs {wanted} and one")

    squares = []
    for code in range(CODES):
        if spec.thermometer:
            on = trims[:code]
        else:
            on = [name for index, name in enumerate(trims) if code >> index & 1]
        squares.append(sum(spec.segment_squares(name) for name in [BASE, *on]))
    return squares


def sense_density(currents, squares, code):
    """I.L/W in nA per square at code, from the sense current in A and the W/L at each code"""

    currents = by_code(currents, "current")
    squares = by_code(squares, "W/L")
    for noun, values in (("current", currents), ("W/L", squares)):
        for index, value in enumerate(values):
            if value <= 0:
                raise CalibrationError(f"{noun} {value:g} at code {index} is not positive")
    return 1e9 * currents[code] / squares[code]


def sense_fit(spec=SENSE_CELL, fits=FITS, corner=FIT_CORNER, drain=DRAIN_VOLTS):
    """Key and equation 11 fit of the sense device's kind and corner at the nearest fitted length and drain.

    A sense device is a stack, so its length is the unit's L times the stack, which may lie beyond the longest
    fitted L. The study found TCC at fixed density to collapse across L, so the nearest length stands in."""

    try:
        fitted = read_fits(fits)
    except StudyError as error:
        raise CalibrationError(str(error)) from error
    kind = spec.unit.kind
    keys = [key for key in fitted if key[:2] == (kind, corner)]
    if not keys:
        raise CalibrationError(f"{fits} holds no fit of {kind} at corner {corner}")

    # Take the nearest length on a log scale, then the nearest drain
    length = spec.unit.length * spec.unit.stack
    nearest = min({key[2] for key in keys}, key=lambda fitted: abs(math.log(fitted / length)))
    chosen = min((key for key in keys if key[2] == nearest), key=lambda key: abs(key[3] - drain))
    return chosen, fitted[chosen]


def equation_11_pct(fit, density_na, celsius=TRIM_CELSIUS):
    """TCC in %/K of equation 11 at a density in nA per square"""

    if not isinstance(density_na, numbers.Real) or not math.isfinite(density_na) or density_na <= 0:
        raise CalibrationError(f"density {density_na!r} nA per square is not a positive finite number")
    return 100 * float(fit.tcc(celsius, density_na))


def calibrate(ratios, target, currents, squares=None, fit=None):
    """Trim, sense density and TCC by equation 11. squares defaults to the sensor's sensing array and fit to
    sense_fit() of it, which is a (key, Fit) pair."""

    trim = search(ratios, target)
    squares = code_squares() if squares is None else squares
    key, found = sense_fit() if fit is None else fit
    density = sense_density(currents, squares, trim.code)
    return Calibration(trim=trim, density_na=density, tcc_pct_per_k=equation_11_pct(found, density), fit_key=key,
                       inside_fit=found.low <= density <= found.high)


def trim_figures(trim):
    return {"code": trim.code, "ratio": trim.ratio, "target": trim.target, "residual_pct": trim.residual_pct,
            "half_step_pct": trim.half_step_pct, "step_code": trim.step_code,
            "ratio_error_pct": trim.ratio_error_pct, "in_range": int(trim.in_range)}


def read_ratios(path):
    """(code, ratio) pairs, and (code, current) pairs or None, from a file of code,ratio(,isense_a) rows"""

    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"no ratio file {path}")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise CalibrationError(f"{path} is empty")

    # Read the header, with or without the current column
    number, line = lines[0]
    header = tuple(field.strip() for field in next(csv.reader([line])))
    if header not in (COLUMNS, (*COLUMNS, CURRENT_COLUMN)):
        raise CalibrationError(f"{path}: line {number}: the header is not {','.join(COLUMNS)} or "
                               f"{','.join(COLUMNS)},{CURRENT_COLUMN}")

    ratios, currents = [], []
    for number, line in lines[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(header):
            raise CalibrationError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise CalibrationError(f"{path}: line {number}: {error}") from error
        ratios.append((code, values[0]))
        if len(values) == 2:
            currents.append((code, values[1]))
    return ratios, currents if len(header) == 3 else None


def sensing_array(name):
    """The sensor's sensing array by name without the kit, any other switched array from the reference cells"""

    if name == SENSE_CELL.name:
        return SENSE_CELL
    try:
        spec = cells.reference().get(name)
    except KitError as error:
        raise CalibrationError(f"cell {name!r} needs the kit: {error}") from error
    if spec is None:
        raise CalibrationError(f"unknown cell {name!r}")
    return spec


def main(argv=None):
    """Print the result as "name = value" lines and give 0, give 1 with a one-line error for a file or value
    that can't be used, or give OUT_OF_RANGE with every line printed for a target beyond the end codes"""

    parser = argparse.ArgumentParser(description="Trim search at 27 C: the code nearest the target ratio")
    parser.add_argument("ratios", help="file of code,ratio or code,ratio,isense_a rows, one for each of 32 codes")
    parser.add_argument("--target", type=float, required=True, help="target ratio at 27 C")
    parser.add_argument("--cell", default=SENSE_CELL.name, help=f"sensing array (default {SENSE_CELL.name})")
    parser.add_argument("--fits", default=str(FITS), help="equation 11 fits of the device study")
    options = parser.parse_args(argv)

    try:
        ratios, currents = read_ratios(options.ratios)
        fit_line = []
        if currents is None:
            figures = trim_figures(search(ratios, options.target))
        else:
            spec = sensing_array(options.cell)
            found = calibrate(ratios, options.target, currents, code_squares(spec), sense_fit(spec, options.fits))
            figures = found.figures()
            kind, corner, length, drain = found.fit_key
            fit_line = [f"fit = {kind} {corner} L {length:g} um VDS {drain:g} V"]
    except CalibrationError as error:
        print(f"calibration: error: {error}", file=sys.stderr)
        return 1

    print("\n".join([*(f"{name} = {value:.6g}" for name, value in figures.items()), *fit_line]))
    if not figures["in_range"]:
        print(f"calibration: target {options.target:g} is out of range, code {figures['code']} is the end",
              file=sys.stderr)
        return OUT_OF_RANGE
    return 0


if __name__ == "__main__":
    sys.exit(main())
