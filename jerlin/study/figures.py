"""Spread, trim codes, worst corners and the trim budget of the reference study"""

import math


class FigureError(ValueError):
    """Figures that can't be picked from what was given"""


def _positive(label, values):
    values = dict(values)
    if not values:
        raise FigureError(f"no {label} to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise FigureError(f"{label} of {name} is {value!r}, not a positive number")
    return values


def spread(ratios):
    """(greatest over least, the corner of the greatest, the corner of the least) of ratios by corner"""

    ratios = _positive("ratio", ratios)
    high = max(ratios, key=ratios.get)
    low = min(ratios, key=ratios.get)
    return ratios[high] / ratios[low], high, low


def worst(values, least=True):
    """(value, corner) of the least, or the greatest, value by corner; the first on a tie"""

    values = dict(values)
    if not values:
        raise FigureError("no values to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FigureError(f"value of {name} is {value!r}, not a finite number")
    corner = (min if least else max)(values, key=values.get)
    return values[corner], corner


def fractional_code(curve, target):
    """Code at which a ratio curve, one ratio a code and rising, reaches target, ln-linear between codes and
    past the ends along the end steps, so a corner that needs more than the codes shows by how much"""

    curve = [value for _, value in sorted(_positive("ratio", dict(enumerate(curve))).items())]
    if len(curve) < 2:
        raise FigureError("a curve needs two codes or more")
    if not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
        raise FigureError(f"target {target!r} is not a positive ratio")
    for code, (low, high) in enumerate(zip(curve, curve[1:])):
        if high <= low:
            raise FigureError(f"the curve falls or stays from code {code} to {code + 1}")
    logs = [math.log(value) for value in curve]
    goal = math.log(target)
    for code, (low, high) in enumerate(zip(logs, logs[1:])):
        if low <= goal <= high:
            return code + (goal - low) / (high - low)
    if goal < logs[0]:
        return (goal - logs[0]) / (logs[1] - logs[0])
    return len(logs) - 1 + (goal - logs[-1]) / (logs[-1] - logs[-2])


def target_ratio(curves, spare=1):
    """Target ratio in the middle, on a log scale, of what every corner reaches with spare codes at each end.

    curves: one rising ratio curve a corner. Returns (target, room), where room below 1 means no code serves all."""

    curves = dict(curves)
    if not curves:
        raise FigureError("no curves to pick a target from")
    lows, highs = {}, {}
    for name, curve in curves.items():
        if len(curve) < 2 * spare + 2:
            raise FigureError(f"the curve of {name} has {len(curve)} codes, too few for {spare} spare at each end")
        _positive(f"ratio at {name}", dict(enumerate(curve)))
        lows[name] = curve[spare]
        highs[name] = curve[-1 - spare]
    floor = max(lows.values())
    ceiling = min(highs.values())
    return math.sqrt(floor * ceiling), ceiling / floor


def needed_range(spread_value, sigma):
    """Range the trim must cover: the spread with 3 sigma of mismatch at each end, sigma as a fraction"""

    if not isinstance(spread_value, (int, float)) or not math.isfinite(spread_value) or spread_value < 1:
        raise FigureError(f"spread {spread_value!r} is not a number of 1 or more")
    if not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or not 0 <= sigma < 1 / 3:
        raise FigureError(f"sigma {sigma!r} is not a fraction below a third")
    return spread_value * (1 + 3 * sigma) / (1 - 3 * sigma)


def sigma_pct(values):
    """sigma / mean of samples in %, from the sample standard deviation"""

    values = list(values)
    if len(values) < 2:
        raise FigureError(f"{len(values)} samples give no sigma")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FigureError(f"sample {value!r} is not a finite number")
    mean = sum(values) / len(values)
    if mean == 0:
        raise FigureError("the samples' mean is zero")
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return 100 * math.sqrt(variance) / abs(mean)
