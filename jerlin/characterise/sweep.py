"""Gate sweeps and Monte Carlo runs in batch ngspice, one thread a run and one folder a worker"""

import queue
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jerlin import kit
from jerlin.benches import bias, spice
from jerlin.benches.spice import SpiceError
from jerlin.characterise.study import (GATE_SWEEP, MISMATCH_KIND, MISMATCH_SEED, REFERENCE_TEMP, SENSING_DENSITY,
                                       SENSING_DRAIN, SHORT_NAMES, STEP_KELVIN, WIDTH, StudyError, length_text)
from jerlin.devices import DeviceSpec

# The sweep's gate column must match the planned gates to this, in V
GATE_TOLERANCE = 1e-6

# Gate step in V of the mismatch-free pair that gives gm/Id at the sensing gate
SLOPE_STEP = 0.001

# The default abstol of 1 pA lets a 1 nA current step by 0.1 % between gate points, which the central
# difference turns into TCC spikes near 0.1 %/K. An abstol of 1 fA stalls PMOS sweeps in gmin stepping.
SOLVER_OPTIONS = ".option reltol=1e-5 abstol=1e-13"


def gates():
    start, stop, step = GATE_SWEEP
    return start + step * np.arange(round((stop - start) / step) + 1)


def operating_point(kind, instance, name):
    """An operating-point value of a kit device; the kit's subcircuit holds its PSP device as N<kind>"""

    return f"@n.{instance}.n{kind}[{name}]"


def models(kit_name=kit.KIT):
    return kit.kit_root(kit_name) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


@dataclass(frozen=True)
class Sweep:
    """Gate sweeps of one device at every drain, over T - 1, T and T + 1 K"""

    kind: str
    corner: str
    length: float
    temperature: int
    drains: tuple
    thresholds: bool = False

    @property
    def name(self):
        return f"{SHORT_NAMES[self.kind]}_{self.corner}_l{length_text(self.length)}_t{self.temperature}"

    @property
    def temperatures(self):
        return tuple(self.temperature + offset for offset in (-STEP_KELVIN, 0, STEP_KELVIN))

    def deck(self, kit_name=kit.KIT):
        """One nested sweep, gate inside and temperature outside; a PMOS gets VSG and VSD from its sources"""

        pmos = self.kind == "sg13_lv_pmos"
        start, stop, step = GATE_SWEEP
        low, _, high = self.temperatures
        lines = [f"* {self.kind} W = {WIDTH:g} um, L = {self.length:g} um, {self.corner}, {low} to {high} C",
                 f".lib {models(kit_name)} mos_{self.corner}", SOLVER_OPTIONS]
        for index, drain in enumerate(self.drains):
            lines.append(f"X{index} d{index} g 0 0 {self.kind} w={WIDTH:g}u l={self.length:g}u ng=1")
            lines.append(f"Vd{index} 0 d{index} {drain:g}" if pmos else f"Vd{index} d{index} 0 {drain:g}")
        lines += ["Vg 0 g 0" if pmos else "Vg g 0 0", ".control"]
        vectors = [f"current_{index}" for index in range(len(self.drains))]
        if self.thresholds:
            saved = [operating_point(self.kind, f"x{index}", "vth") for index in range(len(self.drains))]
            lines.append("save " + " ".join(saved + [f"i(Vd{index})" for index in range(len(self.drains))]))
            vectors += [f"threshold_{index}" for index in range(len(self.drains))]
        lines.append(f"dc Vg {start:g} {stop:g} {step:g} temp {low} {high} {STEP_KELVIN}")
        lines += [f"let current_{index} = -i(Vd{index})" for index in range(len(self.drains))]
        if self.thresholds:
            lines += [f"let threshold_{index} = {name}" for index, name in enumerate(saved)]
        lines += [f"wrdata {self.name}.txt {' '.join(vectors)}", ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, folder, kit_name=kit.KIT):
        spice.run(self.deck(kit_name), folder, self.name, kit_name)
        vectors = len(self.drains) * (2 if self.thresholds else 1)
        values = read_sweep(Path(folder) / f"{self.name}.txt", gates(), len(self.temperatures), vectors)
        currents = values[:, :len(self.drains), :]
        check_currents(currents, self.name)
        thresholds = values[1, len(self.drains):, :] if self.thresholds else None
        return SweepResult(self, currents, thresholds)


@dataclass
class SweepResult:
    """Currents in A as [temperature, drain, gate] and the model's threshold at T as [drain, gate]"""

    sweep: Sweep
    currents: np.ndarray
    thresholds: np.ndarray = None


def read_sweep(path, planned_gates, temperatures, vectors):
    """Values of a nested wrdata sweep as [temperature, vector, gate]; raise SpiceError on anything unread"""

    # Read the rows, then check their count, their values and their gate column
    path = Path(path)
    rows = spice.read_columns(path, 2 * vectors)
    expected = temperatures * len(planned_gates)
    if len(rows) != expected:
        raise SpiceError(f"{path}: {len(rows)} rows, expected {expected} ({temperatures} temperatures of "
                         f"{len(planned_gates)} gates)")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 1
        raise SpiceError(f"{path}:{row}: a value is not a finite number")
    swept = data[:, 0::2]
    planned = np.tile(planned_gates, temperatures)[:, None]
    if np.max(np.abs(swept - planned)) > GATE_TOLERANCE:
        row = int(np.argmax(np.max(np.abs(swept - planned), axis=1))) + 1
        raise SpiceError(f"{path}:{row}: the gate column does not follow the planned sweep")
    return data[:, 1::2].reshape(temperatures, len(planned_gates), vectors).transpose(0, 2, 1)


def check_currents(currents, name):
    """Every current must be positive, since its log is taken"""

    if np.any(currents <= 0):
        temperature, drain, gate = np.argwhere(currents <= 0)[0]
        raise SpiceError(f"{name}: current {currents[temperature, drain, gate]:g} A at gate {gates()[gate]:.3f} V "
                         f"is not positive")


def header(folder, corner, temperature, seed=None, kit_name=kit.KIT):
    """Model header of one corner and temperature, written into folder"""

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{corner}_{temperature}.spice"
    lines = [f"* {corner}, {temperature} C", f".lib {models(kit_name)} mos_{corner}", SOLVER_OPTIONS]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temperature}", ""]
    path.write_text("\n".join(lines))
    return path


@dataclass(frozen=True)
class MonteCarlo:
    """Samples of one unit at the gate where a mismatch-free unit carries the sensing density"""

    width: float
    length: float
    samples: int
    seed: int = MISMATCH_SEED
    temperature: int = REFERENCE_TEMP

    @property
    def name(self):
        return f"mismatch_w{length_text(self.width)}_l{length_text(self.length)}"

    @property
    def unit(self):
        return DeviceSpec(MISMATCH_KIND, self.width, self.length)

    def deck(self, header_path, gate):
        """Every sample its own drain source; three mismatch-free units at gate and +-SLOPE_STEP for gm/Id"""

        size = f"w={self.width:g}u l={self.length:g}u ng=1"
        lines = [f"* {self.samples} samples of {MISMATCH_KIND} {self.width:g}/{self.length:g} um, seed {self.seed}",
                 f".include {header_path}", f"Vg g 0 {gate:.6f}",
                 f"Vlow low 0 {gate - SLOPE_STEP:.6f}", f"Vhigh high 0 {gate + SLOPE_STEP:.6f}"]
        for index in range(self.samples):
            lines += [f"X{index} d{index} g 0 0 {MISMATCH_KIND} {size}", f"Vd{index} d{index} 0 {SENSING_DRAIN}"]
        for name, gate_net in (("nominal", "g"), ("low", "low"), ("high", "high")):
            lines += [f"X{name} d{name} {gate_net} 0 0 {MISMATCH_KIND} {size} mm_ok=0",
                      f"Vd{name} d{name} 0 {SENSING_DRAIN}"]
        lines += [".control", "op"]
        for index in range(self.samples):
            lines += [f"let current_{index} = -i(Vd{index})",
                      f"let threshold_{index} = {operating_point(MISMATCH_KIND, f'x{index}', 'vth')}",
                      f"print current_{index} threshold_{index}"]
        for name in ("nominal", "low", "high"):
            lines += [f"let current_{name} = -i(Vd{name})", f"print current_{name}"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, folder, kit_name=kit.KIT):
        folder = Path(folder)

        # Find the sensing gate on a mismatch-free unit at tt
        tt_header = header(folder, "tt", self.temperature, kit_name=kit_name)
        gate = bias.search_gate(tt_header, self.unit, folder, SENSING_DENSITY)

        # Draw the samples at that gate
        mismatch_header = header(folder, "tt_mismatch", self.temperature, self.seed, kit_name)
        log = spice.run(self.deck(mismatch_header, gate), folder, self.name, kit_name)
        names = [f"{quantity}_{index}" for index in range(self.samples) for quantity in ("current", "threshold")]
        values = spice.read_values(log, names + ["current_nominal", "current_low", "current_high"])
        currents = np.array([values[f"current_{index}"] for index in range(self.samples)])
        thresholds = np.array([values[f"threshold_{index}"] for index in range(self.samples)])
        reference = [values[f"current_{name}"] for name in ("nominal", "low", "high")]
        if min(reference) <= 0 or np.any(currents <= 0):
            raise SpiceError(f"{self.name}: a current at the sensing gate is not positive")
        slope = (np.log(reference[2]) - np.log(reference[1])) / (2 * SLOPE_STEP)
        return MonteCarloResult(self, gate, reference[0], slope, currents, thresholds)


@dataclass
class MonteCarloResult:
    """Sensing gate in V, mismatch-free current in A and gm/Id in 1/V, and each sample's current and threshold"""

    run: MonteCarlo
    gate: float
    nominal: float
    gm_over_id: float
    currents: np.ndarray
    thresholds: np.ndarray


def run_all(tasks, folder, workers, kit_name=kit.KIT):
    """Run each task on workers threads, each thread in a folder of its own; results in task order

    The first run that fails stops the study, naming its deck. Runs not started are cancelled."""

    if not isinstance(workers, int) or isinstance(workers, bool) or workers < 1:
        raise StudyError(f"workers must be a whole number of 1 or more, not {workers!r}")
    workers = min(workers, len(tasks)) or 1
    folders = queue.Queue()
    for index in range(workers):
        folders.put(Path(folder) / f"worker{index}")

    def work(task):
        place = folders.get()
        try:
            return task.run(place, kit_name)
        finally:
            folders.put(place)

    # Collect results as runs finish, and cancel the rest on the first failure
    results = [None] * len(tasks)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, task): index for index, task in enumerate(tasks)}
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            try:
                results[index] = future.result()
            except Exception as error:
                pool.shutdown(wait=True, cancel_futures=True)
                raise StudyError(f"run {tasks[index].name} failed: {error}") from error
            print(f"characterise: {done} of {len(tasks)} runs done ({tasks[index].name})", flush=True)
    return results
