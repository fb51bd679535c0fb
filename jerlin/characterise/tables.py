"""Tables of the study from its sweeps and Monte Carlo runs"""

from dataclasses import dataclass, replace

import numpy as np

from jerlin.benches import matching
from jerlin.characterise import analysis
from jerlin.characterise.study import (COLLAPSE_LEAST_LENGTH, COLLAPSE_TOLERANCE, DECADES, DENSITIES, NOISE_LIMIT,
                                       POINTS_PER_DECADE, REFERENCE_TEMP, SHORT_NAMES, TABLE_TEMPERATURES, WIDTH,
                                       ZTC_DRAINS, StudyError)
from jerlin.characterise.sweep import gates


class Device:
    """One kind, corner and length at one drain, over the study's temperatures"""

    def __init__(self, kind, corner, length, drain, results):
        self.kind, self.corner, self.length, self.drain = kind, corner, length, drain
        self.label = f"{SHORT_NAMES[kind]} {corner} L = {length:g} um VDS = {drain:g} V"
        self.gates = gates()
        self.results = results
        self.column = results[REFERENCE_TEMP].sweep.drains.index(drain)

    @property
    def temperatures(self):
        return sorted(self.results)

    def currents(self, temperature):
        """Currents in A at T - 1 K, T and T + 1 K"""

        return self.results[temperature].currents[:, self.column, :]

    def density(self, temperature):
        """I.L/W in nA per square at T"""

        return self.currents(temperature)[1] * self.length / WIDTH * 1e9

    def tcc(self, temperature):
        """TCC in 1/K at each gate of the sweep at T"""

        low, _, high = self.currents(temperature)
        return analysis.central_tcc(low, high)

    def tcc_at(self, temperature, target):
        return analysis.tcc_at_density(self.gates, self.density(temperature), self.tcc(temperature), target)

    def noise(self):
        """Largest TCC spike in %/K over the gates between 1 and 1000 nA per square, and its temperature"""

        spikes = []
        for temperature in self.temperatures:
            density = self.density(temperature)
            inside = (density >= DECADES[0][0]) & (density <= DECADES[-1][1])
            spikes.append((analysis.spike(100 * self.tcc(temperature), inside), temperature))
        return max(spikes)

    def threshold(self):
        thresholds = self.results[REFERENCE_TEMP].thresholds
        if thresholds is None:
            raise StudyError(f"{self.label}: the {REFERENCE_TEMP} C sweep holds no threshold")
        return thresholds[self.column]

    def fit(self):
        """Equation 11 over the weak-inversion densities of the reference temperature, at every temperature"""

        try:
            low, high = analysis.subthreshold_range(self.gates, self.density(REFERENCE_TEMP))
            i0 = analysis.threshold_density(self.gates, self.density(REFERENCE_TEMP), self.threshold())

            # Gather every point of the range at every temperature
            celsius, density, tcc = [], [], []
            for temperature in self.temperatures:
                inside = (self.density(temperature) >= low) & (self.density(temperature) <= high)
                celsius.append(np.full(np.count_nonzero(inside), temperature))
                density.append(self.density(temperature)[inside])
                tcc.append(self.tcc(temperature)[inside])
            fit = analysis.fit_equation_11(np.concatenate(celsius), np.concatenate(density), np.concatenate(tcc), i0)
        except StudyError as error:
            raise StudyError(f"{self.label}: {error}") from error
        return replace(fit, low=low, high=high)

    def ztc(self):
        """ZTC gate at the reference temperature from the simulated crossing and from equation 7"""

        try:
            # Search for the crossing above weak inversion
            _, high = analysis.subthreshold_range(self.gates, self.density(REFERENCE_TEMP))
            start = analysis.gate_at_density(self.gates, self.density(REFERENCE_TEMP), high)
            simulated = analysis.zero_crossing(self.gates, self.tcc(REFERENCE_TEMP), start)
            equation = analysis.ztc_equation_7(self.gates, *self.currents(REFERENCE_TEMP))
        except StudyError as error:
            raise StudyError(f"{self.label}: {error}") from error
        return simulated, equation


def devices(sweep_results):
    """Devices keyed (kind, corner, length, drain) from the sweep results"""

    grouped = {}
    for result in sweep_results:
        sweep = result.sweep
        grouped.setdefault((sweep.kind, sweep.corner, sweep.length), {})[sweep.temperature] = result
    found = {}
    for (kind, corner, length), results in grouped.items():
        for drain in results[REFERENCE_TEMP].sweep.drains:
            found[(kind, corner, length, drain)] = Device(kind, corner, length, drain, results)
    return found


@dataclass(frozen=True)
class TccRow:
    """TCC in %/K at one density and temperature, simulated and by equation 11, and whether the fit's range
    holds the density"""

    kind: str
    corner: str
    length: float
    drain: float
    temperature: int
    density: float
    simulated: float
    equation: float
    inside: bool


def check_noise(found, limit=NOISE_LIMIT):
    """Stop on a sweep whose TCC at fixed gate spikes above limit; return the largest spike and its sweep"""

    worst = None
    for device in found.values():
        spike, temperature = device.noise()
        name = device.results[temperature].sweep.name
        if spike > limit:
            raise StudyError(f"{name}: {device.label} spikes {spike:.4f} %/K at {temperature} C, above the "
                             f"{limit:g} %/K that solver noise may add")
        if worst is None or spike > worst[0]:
            worst = (spike, name)
    return worst


def fits(found):
    print(f"characterise: fitting equation 11 on {len(found)} devices", flush=True)
    return {key: device.fit() for key, device in found.items()}


def tcc_rows(found, fitted, densities=DENSITIES, temperatures=TABLE_TEMPERATURES):
    """TCC in %/K both ways at each density and temperature"""

    rows = []
    for key, device in found.items():
        fit = fitted[key]
        for temperature in temperatures:
            for density in densities:
                try:
                    simulated = 100 * device.tcc_at(temperature, density)
                except StudyError as error:
                    raise StudyError(f"{device.label} at {density:g} nA per square, {temperature} C: "
                                     f"{error}") from error
                rows.append(TccRow(*key, temperature, density, simulated,
                                   float(100 * fit.tcc(temperature, density)), fit.low <= density <= fit.high))
    return rows


ALL_GROUP = "all corners"
LONG_GROUP = f"all corners, L from {COLLAPSE_LEAST_LENGTH:g} um"


@dataclass(frozen=True)
class CollapseRow:
    """Largest spread across the lengths of one kind, corner or group of corners, and drain, in one decade"""

    kind: str
    corner: str
    drain: float
    spread: analysis.Spread

    @property
    def held(self):
        return self.spread.spread <= COLLAPSE_TOLERANCE

    @property
    def corner_row(self):
        """True for a row of one corner, which the collapse check judges"""

        return self.corner not in (ALL_GROUP, LONG_GROUP)


def collapse_rows(found, temperature=REFERENCE_TEMP):
    """Spread of TCC against I.L/W across the lengths at each corner, across lengths and corners together,
    and across corners and the lengths from COLLAPSE_LEAST_LENGTH"""

    grid = analysis.density_grid(DECADES, POINTS_PER_DECADE)
    curves = {}
    for (kind, corner, length, drain), device in found.items():
        try:
            curve = [100 * device.tcc_at(temperature, density) for density in grid]
        except StudyError as error:
            raise StudyError(f"{device.label}: {error}") from error
        curves.setdefault((kind, corner, drain), {})[length] = curve
        curves.setdefault((kind, ALL_GROUP, drain), {})[(corner, length)] = curve
        if length >= COLLAPSE_LEAST_LENGTH:
            curves.setdefault((kind, LONG_GROUP, drain), {})[(corner, length)] = curve
    rows = []
    for (kind, group, drain), by_curve in curves.items():
        # Leave out the group of long devices where the study holds one length of them
        if group == LONG_GROUP and len({length for _, length in by_curve}) < 2:
            continue
        for spread in analysis.decade_spreads(grid, by_curve, DECADES):
            rows.append(CollapseRow(kind, group, drain, spread))
    return rows


@dataclass(frozen=True)
class ZtcRow:
    """ZTC gate in V where the simulated TCC crosses zero, and equation 7 with its inputs"""

    kind: str
    corner: str
    length: float
    drain: float
    simulated: float
    equation: analysis.Ztc

    @property
    def difference_mv(self):
        return 1000 * (self.equation.gate - self.simulated)


def ztc_rows(found):
    rows = []
    for (kind, corner, length, drain), device in found.items():
        if drain in ZTC_DRAINS:
            simulated, equation = device.ztc()
            rows.append(ZtcRow(kind, corner, length, drain, simulated, equation))
    return rows


@dataclass(frozen=True)
class MismatchRow:
    """Monte Carlo against the kit's matching figures: sigma of VT in mV and of I in %"""

    kind: str
    width: float
    length: float
    samples: int
    seed: int
    gate: float
    density: float
    gm_over_id: float
    vt_simulated: float
    vt_kit: float
    current_simulated: float
    current_kit: float


def mismatch_rows(monte_carlo_results):
    rows = []
    for result in monte_carlo_results:
        run, unit = result.run, result.run.unit
        vt_kit = matching.vt_sigma_mv(unit, 1)
        factor = np.hypot.reduce([matching.factor_sigma(unit, 1), matching.width_sigma(unit, 1),
                                  matching.length_sigma(unit, 1)])
        current_kit = 100 * float(np.hypot(result.gm_over_id * vt_kit / 1000, factor))
        rows.append(MismatchRow(
            kind=unit.kind, width=run.width, length=run.length, samples=run.samples, seed=run.seed, gate=result.gate,
            density=result.nominal * run.length / run.width * 1e9, gm_over_id=result.gm_over_id,
            vt_simulated=1000 * analysis.sigma(result.thresholds), vt_kit=vt_kit,
            current_simulated=100 * analysis.sigma(result.currents) / float(np.mean(result.currents)),
            current_kit=current_kit))
    return rows
