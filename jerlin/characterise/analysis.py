"""TCC, equation 11 fits, the collapse across L, ZTC gate bias and mismatch figures"""

import math
from dataclasses import dataclass

import numpy as np

from jerlin.characterise.study import STEP_KELVIN, StudyError

ZERO_CELSIUS = 273.15

# The fit starts at 1 nA per square, where leakage no longer bends ln I, and ends where the slope of
# ln I against the gate falls below this share of its peak, which is where weak inversion gives way
FIT_FLOOR = 1.0
SLOPE_SHARE = 0.9


def central_tcc(low, high, step=STEP_KELVIN):
    """TCC in 1/K from currents at T - step and T + step, by the central difference of ln I"""

    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if np.any(low <= 0) or np.any(high <= 0):
        raise StudyError("the central difference needs positive currents")
    if not step > 0:
        raise StudyError(f"the temperature step must be positive, not {step}")
    return (np.log(high) - np.log(low)) / (2 * step)


def spike(values, inside):
    """Largest departure of a point from the mean of its two neighbours, over the points inside"""

    values, inside = np.asarray(values, dtype=float), np.asarray(inside, dtype=bool)
    if values.size < 3 or values.size != inside.size:
        raise StudyError("a spike needs three points or more, and a mask of the same size")
    departure = np.abs(values[1:-1] - (values[:-2] + values[2:]) / 2)
    departure = departure[inside[1:-1]]
    if departure.size == 0:
        raise StudyError("no point lies inside the range of the spike search")
    return float(departure.max())


def upper_crossing(gates, values, target):
    """Gate where values rise through target, taking the crossing nearest the top of the sweep

    Leakage may lift the bottom of a sweep above a low target, so the crossing on the way up into
    strong inversion is the one wanted. Values are taken as linear between points."""

    gates, values = np.asarray(gates, dtype=float), np.asarray(values, dtype=float)
    rising = np.flatnonzero((values[:-1] < target) & (values[1:] >= target))
    if rising.size == 0:
        raise StudyError(f"the sweep never rises through {target:g} ({values.min():.4g} to {values.max():.4g})")
    index = rising[-1]
    share = (target - values[index]) / (values[index + 1] - values[index])
    return gates[index] + share * (gates[index + 1] - gates[index])


def gate_at_density(gates, density, target):
    """Gate where the density reaches target, ln I linear between points"""

    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise StudyError("densities must be positive")
    return upper_crossing(gates, np.log(density), math.log(target))


def tcc_at_density(gates, density, tcc, target):
    """TCC at the gate where the density reaches target"""

    return float(np.interp(gate_at_density(gates, density, target), gates, tcc))


def equation_11(a, b, i0, celsius, density):
    """TCC in 1/K of equation 11: A/T - (B/T) ln(I.L/(I0.W)), density and I0 in the same unit"""

    kelvin = np.asarray(celsius, dtype=float) + ZERO_CELSIUS
    return (a - b * np.log(np.asarray(density, dtype=float) / i0)) / kelvin


def subthreshold_range(gates, density, floor=FIT_FLOOR, share=SLOPE_SHARE):
    """Densities (low, high) of the fit: from floor to where d ln I / dVGS falls below share of its peak"""

    gates, density = np.asarray(gates, dtype=float), np.asarray(density, dtype=float)
    slope = np.gradient(np.log(density), gates)
    above = np.flatnonzero(density >= floor)
    if above.size < 3:
        raise StudyError(f"the sweep holds too few points above {floor:g} nA per square")
    peak = above[np.argmax(slope[above])]
    falling = np.flatnonzero(slope[peak:] < share * slope[peak])
    if falling.size == 0:
        raise StudyError("the slope of ln I never falls off, so the sweep does not reach past weak inversion")
    end = peak + falling[0]
    high = float(np.exp(np.interp(share * slope[peak], [slope[end], slope[end - 1]],
                                  [math.log(density[end]), math.log(density[end - 1])])))
    if high <= floor:
        raise StudyError(f"weak inversion ends at {high:.3g} nA per square, below the fit's floor of {floor:g}")
    return floor, high


def threshold_density(gates, density, threshold):
    """Density at the gate equal to the model's threshold, the I0 of equation 12"""

    gate = upper_crossing(gates, np.asarray(gates, dtype=float) - np.abs(threshold), 0.0)
    return float(np.exp(np.interp(gate, gates, np.log(density))))


@dataclass(frozen=True)
class Fit:
    """Equation 11 over a density range: A, B, I0 in nA per square, and the TCC residual in %/K"""

    a: float
    b: float
    i0: float
    low: float
    high: float
    points: int
    rms: float
    worst: float

    def tcc(self, celsius, density):
        return equation_11(self.a, self.b, self.i0, celsius, density)


def fit_equation_11(celsius, density, tcc, i0):
    """Least squares of TCC = A'/T - (B/T) ln J over the points given, with A = A' - B ln I0

    Equation 11 fixes only A + B ln I0, so I0 comes from elsewhere: the study takes the density at
    VGS = VT, as equation 12 has it. A changes with that choice and the TCC does not."""

    celsius, density, tcc = (np.asarray(values, dtype=float).ravel() for values in (celsius, density, tcc))
    if not celsius.size == density.size == tcc.size:
        raise StudyError("the fit needs as many temperatures, densities and TCCs")
    if celsius.size < 3 or np.ptp(np.log(density)) <= 0:
        raise StudyError(f"the fit needs 3 points or more over more than one density, not {celsius.size}")
    if not i0 > 0:
        raise StudyError(f"I0 must be positive, not {i0}")
    kelvin = celsius + ZERO_CELSIUS
    matrix = np.column_stack([1 / kelvin, -np.log(density) / kelvin])
    (shifted, b), *_ = np.linalg.lstsq(matrix, tcc, rcond=None)
    residual = 100 * (matrix @ [shifted, b] - tcc)
    return Fit(a=float(shifted - b * math.log(i0)), b=float(b), i0=float(i0), low=float(density.min()),
               high=float(density.max()), points=int(celsius.size), rms=float(np.sqrt(np.mean(residual ** 2))),
               worst=float(np.max(np.abs(residual))))


def density_grid(decades, points):
    """Densities spaced evenly in log, points to a decade, each decade's ends included"""

    low, high = min(low for low, _ in decades), max(high for _, high in decades)
    count = round(points * math.log10(high / low)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


@dataclass(frozen=True)
class Spread:
    """Largest spread of TCC in %/K within one decade, where it lies and which curves bound it"""

    low: float
    high: float
    spread: float
    density: float
    highest: object
    lowest: object


def decade_spreads(densities, curves, decades):
    """Largest spread across curves in each decade; curves map a label to TCC in %/K at each density"""

    densities = np.asarray(densities, dtype=float)
    if len(curves) < 2:
        raise StudyError(f"a spread needs two curves or more, not {len(curves)}")
    labels = list(curves)
    table = np.array([np.asarray(curves[label], dtype=float) for label in labels])
    if table.shape[1] != densities.size or not np.all(np.isfinite(table)):
        raise StudyError("each curve needs a finite TCC at every density")
    spreads = []
    for low, high in decades:
        inside = np.flatnonzero((densities >= low * (1 - 1e-9)) & (densities <= high * (1 + 1e-9)))
        if inside.size == 0:
            raise StudyError(f"no density of the grid lies in {low:g} to {high:g}")
        width = table[:, inside].max(axis=0) - table[:, inside].min(axis=0)
        worst = inside[np.argmax(width)]
        spreads.append(Spread(low, high, float(width.max()), float(densities[worst]),
                              labels[int(np.argmax(table[:, worst]))], labels[int(np.argmin(table[:, worst]))]))
    return spreads


def zero_crossing(gates, tcc, start):
    """First gate above start where the TCC falls through zero"""

    gates, tcc = np.asarray(gates, dtype=float), np.asarray(tcc, dtype=float)
    falling = np.flatnonzero((gates[:-1] >= start) & (tcc[:-1] > 0) & (tcc[1:] <= 0))
    if falling.size == 0:
        raise StudyError(f"the TCC never falls through zero above {start:.3f} V")
    index = falling[0]
    share = tcc[index] / (tcc[index] - tcc[index + 1])
    return float(gates[index] + share * (gates[index + 1] - gates[index]))


def square_law(gates, current):
    """VT and k of equation 5 from the tangent of sqrt(I) at its steepest point, and the gate of that point"""

    gates, root = np.asarray(gates, dtype=float), np.sqrt(np.asarray(current, dtype=float))
    slope = np.gradient(root, gates)
    index = int(np.argmax(slope))
    if index in (0, gates.size - 1):
        raise StudyError("sqrt(I) is steepest at an end of the sweep, so the square law can't be fitted")
    return float(gates[index] - root[index] / slope[index]), float(2 * slope[index] ** 2), float(gates[index])


@dataclass(frozen=True)
class Ztc:
    """ZTC gate in V by equation 7 with its inputs, VT in V, dVT/dT in V/K and (1/mu) dmu/dT in 1/K, and the
    gate in V where the square law was taken"""

    gate: float
    threshold: float
    threshold_slope: float
    mobility_slope: float
    tangent: float


def ztc_equation_7(gates, low, centre, high, step=STEP_KELVIN):
    """Equation 7 with VT and mu from the square law at T - step, T and T + step

    For a PMOS the gate, VT and current are magnitudes, as the paper takes them."""

    threshold, _, tangent = square_law(gates, centre)
    threshold_low, factor_low, _ = square_law(gates, low)
    threshold_high, factor_high, _ = square_law(gates, high)
    threshold_slope = (threshold_high - threshold_low) / (2 * step)
    mobility_slope = (math.log(factor_high) - math.log(factor_low)) / (2 * step)
    if mobility_slope >= 0:
        raise StudyError(f"the mobility rises with temperature ({100 * mobility_slope:.3f} %/K), so equation 7 "
                         f"has no ZTC")
    return Ztc(threshold + 2 * threshold_slope / mobility_slope, threshold, threshold_slope, mobility_slope, tangent)


def sigma(values):
    """Sample standard deviation"""

    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise StudyError(f"sigma needs 2 samples or more, not {values.size}")
    return float(np.std(values, ddof=1))


def sigma_error(samples):
    """Relative standard error of a sample sigma"""

    return 1 / math.sqrt(2 * (samples - 1))
