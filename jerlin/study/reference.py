"""Reference loop study, part one: spread, trim codes, TCC and mismatch of each scheme"""

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from jerlin import cells
from jerlin.devices import DeviceSpec
from jerlin.benches import mirror as mirror_bench
from jerlin.characterise.report import commit
from jerlin.layout.divider import DividerSpec
from jerlin.layout.mirror import MirrorSpec
from jerlin.schematic import write_netlist
from jerlin.study import figures, loop
from jerlin.study.loop import CROSS_CORNERS, CROSSINGS, GROUPS, Corner, LoopError, Scheme

HOLD_CODE = 15
TCC_TEMPS = (loop.TEMPERATURE, loop.TEMPERATURE - loop.STEP_KELVIN, loop.TEMPERATURE + loop.STEP_KELVIN)
SWEEP_TEMPS = tuple(float(temp) for temp in range(0, 90, 5))
SIGN_OFF_SEEDS = tuple(range(1, 41))

# Fresh seeds for the chosen point, far from signoff's fixed seeds 1 to 40 and its draws of seed x 10000 + n
FRESH_SEEDS = tuple(range(900001, 900201))

# The plan's divider with its tap moved up, for M1 below ZTC and for a denser sense array
DIVIDER_HIGH_TAP = DividerSpec("divider_high_tap", cells.DIVIDER_REFERENCE.unit, units=44, taps=(("tap", 15),))
DIVIDER_TAP_14 = DividerSpec("divider_tap_14", cells.DIVIDER_REFERENCE.unit, units=44, taps=(("tap", 14),))

# M1 of each scheme in units inside the model's range; each string is one stack
SCHEMES = {
    "narrow": Scheme("narrow", DeviceSpec("sg13_lv_nmos", 0.25, 9.5, stack=4), strings=5),
    "plan": Scheme("plan", DeviceSpec("sg13_lv_nmos", 0.3, 9.5, stack=4), strings=4),
    "wide": Scheme("wide", DeviceSpec("sg13_lv_nmos", 1.0, 9.5, stack=3), strings=1),
    "below": Scheme("below", DeviceSpec("sg13_lv_nmos", 1.0, 9.5, stack=2), strings=1, divider=DIVIDER_HIGH_TAP),
    "least": Scheme("least", DeviceSpec("sg13_lv_nmos", 0.15, 0.29, stack=16), strings=4),
    "narrow_tap14": Scheme("narrow_tap14", DeviceSpec("sg13_lv_nmos", 0.25, 9.5, stack=4), strings=5,
                           divider=DIVIDER_TAP_14),
}

# Output mirrors of the present cell's W/L a unit, grown by area; a unit longer than 10 um is a stack
MIRROR_CANDIDATES = (
    cells.MIRROR_OUTPUT,
    MirrorSpec("mirror_w6_l7p5", DeviceSpec("sg13_lv_pmos", 6.0, 7.5), 4, 4, 2, cascode=True),
    MirrorSpec("mirror_w8_l10", DeviceSpec("sg13_lv_pmos", 8.0, 5.0, stack=2), 4, 4, 2, cascode=True),
    MirrorSpec("mirror_w9_l11p2", DeviceSpec("sg13_lv_pmos", 9.0, 5.6, stack=2), 4, 4, 2, cascode=True),
)
MIRROR_CURRENT = 1e-7

# Cross corners at every rppd corner: the narrow-width term typical or opposed at ss and ff
CROSSED = tuple(Corner(f"{corner.name}_r{res}" if res != "typ" else corner.name, corner.process, res, corner.narrow)
                for corner in CROSS_CORNERS for res in ("typ", "bcs", "wcs"))
REDUCED = (Corner("tt", "tt"), Corner("ss", "ss"))


def _task(arguments):
    """Run one deck in the worker's own folder; a worker keeps one folder for all its runs"""

    scheme, corner, kind, temps, codes, mismatch, seed, hold, root = arguments
    folder = Path(root) / f"worker_{os.getpid()}"
    return kind, corner.name, seed, tuple(mismatch), loop.run_loop(scheme, corner, folder, temps, codes, mismatch,
                                                                    seed, hold=hold)


def run_tasks(tasks, workers, label, worker=_task, study="reference"):
    """Run tasks on workers with worker, printing progress; the first failure stops the study with its deck
    named"""

    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(worker, task) for task in tasks]
        for done, future in enumerate(as_completed(futures), 1):
            try:
                results.append(future.result())
            except LoopError as error:
                for other in futures:
                    other.cancel()
                raise LoopError(f"{label}: {error}") from error
            if done % 10 == 0 or done == len(futures):
                print(f"{study}: {label}: {done} of {len(futures)} runs", flush=True)
    return results


def record(names, known, noun, workers, path, measure, study):
    """Run measure(name) for each name of known in turn, keeping every entry in the JSON file at path as it comes;
    earlier entries of other names stay"""

    unknown = [name for name in names if name not in known]
    if unknown:
        raise LoopError(f"unknown {noun} {', '.join(unknown)}; known are {', '.join(known)}")
    if workers < 1:
        raise LoopError("workers must be 1 or more")
    path.parent.mkdir(parents=True, exist_ok=True)
    found = json.loads(path.read_text()) if path.is_file() else {}
    for name in names:
        found[name] = {**measure(name), "commit": commit()}
        path.write_text(json.dumps(found, indent=1))
        print(f"{study}: {name}: {json.dumps(found[name]['summary'])}", flush=True)
    return found


def corner_tasks(scheme, corners, root):
    return [(scheme, corner, "corner", TCC_TEMPS, tuple(range(loop.CODES)), (), None, HOLD_CODE, root)
            for corner in corners]


def mismatch_tasks(scheme, seeds, root, groups=(None, *GROUPS)):
    """All groups' mismatch on (None), with the TCC, then one group at a time, each at code HOLD_CODE at tt"""

    corner = Corner("tt", "tt")
    tasks = []
    for group in groups:
        on = GROUPS if group is None else (group,)
        temps = TCC_TEMPS if group is None else (loop.TEMPERATURE,)
        tasks += [(scheme, corner, group or "all", temps, (HOLD_CODE,), on, seed, HOLD_CODE, root)
                  for seed in seeds]
    return tasks


def sweep_tasks(scheme, codes, root):
    """Ratio from 0 to 85 C at each corner's own trim code"""

    return [(scheme, corner, "sweep", SWEEP_TEMPS, (code,), (), None, code, root)
            for corner, code in codes.items()]


def corner_figures(scheme, runs):
    """Per corner: ratio curve, VGS1, Iref, sense density at code 15, TCC by central difference"""

    found = {}
    for run in runs:
        curve = [run.codes[code]["ratio"] for code in range(loop.CODES)]
        held = run.codes[HOLD_CODE]
        low, high = run.temps[TCC_TEMPS[1]]["ratio"], run.temps[TCC_TEMPS[2]]["ratio"]
        found[run.corner] = {
            "curve": curve,
            "vgs1_mv": 1000 * held["vgs1"],
            "iref_na": 1e9 * held["iref"],
            "isense_na": 1e9 * held["isense"],
            "density_na": 1e9 * held["isense"] / scheme.sense_squares(HOLD_CODE),
            "vd_mv": 1000 * held["vd"],
            "tcc_pct_per_k": loop.tcc_pct_per_k(low, held["ratio"], high),
        }
    return found


def summarise(corners, names):
    """Spread at code 15, target, codes needed and the trim range, over the named corners"""

    missing = [name for name in names if name not in corners]
    if missing:
        raise LoopError(f"corners {', '.join(missing)} have no run")
    chosen = {name: corners[name] for name in names}
    value, high, low = figures.spread({name: found["curve"][HOLD_CODE] for name, found in chosen.items()})
    target, room = figures.target_ratio({name: found["curve"] for name, found in chosen.items()})
    codes = {name: figures.fractional_code(found["curve"], target) for name, found in chosen.items()}
    ranges = {name: found["curve"][-2] / found["curve"][1] for name, found in chosen.items()}
    tcc, tcc_corner = figures.worst({name: found["tcc_pct_per_k"] for name, found in chosen.items()})
    usable, usable_corner = figures.worst(ranges)
    return {"spread": value, "spread_high": high, "spread_low": low, "target": target, "room": room,
            "codes": codes, "usable_range": usable, "usable_range_corner": usable_corner,
            "tcc_worst": tcc, "tcc_worst_corner": tcc_corner}


def mismatch_figures(results):
    """sigma of the ratio in % for all groups together and for each alone, and the TCC's 3 sigma with all on"""

    samples = {}
    tccs = []
    for kind, _, _, _, run in results:
        held = run.codes[HOLD_CODE]["ratio"]
        samples.setdefault(kind, []).append(held)
        if kind == "all":
            tccs.append(loop.tcc_pct_per_k(run.temps[TCC_TEMPS[1]]["ratio"], held, run.temps[TCC_TEMPS[2]]["ratio"]))
    found = {kind: {"sigma_pct": figures.sigma_pct(values), "samples": len(values)}
             for kind, values in sorted(samples.items())}
    if tccs:
        mean = sum(tccs) / len(tccs)
        found["all"]["tcc_mean_pct_per_k"] = mean
        found["all"]["tcc_3sigma_pct_per_k"] = 3 * figures.sigma_pct(tccs) * abs(mean) / 100
    return found


def study_scheme(scheme, corners, seeds, workers, root, groups=(None, *GROUPS)):
    """Every figure of one scheme"""

    scheme.check()
    print(f"reference: {scheme.name}: {len(corners)} corners, {len(seeds)} seeds", flush=True)
    runs = [result[-1] for result in run_tasks(corner_tasks(scheme, corners, root), workers,
                                               f"{scheme.name} corners")]
    found = corner_figures(scheme, runs)
    mismatch = mismatch_figures(run_tasks(mismatch_tasks(scheme, seeds, root, groups), workers,
                                          f"{scheme.name} mismatch")) if seeds else {}
    return {"scheme": describe(scheme), "corners": found, "mismatch": mismatch, "commit": commit()}


def _mirror_task(arguments):
    """One mismatch sample of a mirror alone, on its schematic, at MIRROR_CURRENT in"""

    spec, seed, root = arguments
    folder = Path(root) / f"worker_{os.getpid()}" / f"{spec.name}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([*Corner("tt", "tt").header(mismatch=True, seed=seed), ".temp 27",
                                 f".param vdd={loop.VDD}", ""]))
    netlist = write_netlist(spec, folder / f"{spec.name}.spice")
    try:
        figures_found = mirror_bench.measure(spec, header, netlist, folder, [MIRROR_CURRENT])
    except (mirror_bench.BenchError, loop.SpiceError) as error:
        raise LoopError(f"{folder}: {error}") from error
    return spec.name, figures_found["error_low_pct"]


def mirror_sizing(scheme, seeds, workers, root):
    """For each candidate output mirror: sigma of its own error, and its share of the ratio's sigma in the loop"""

    found = {}
    samples = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_mirror_task, (spec, seed, root)) for spec in MIRROR_CANDIDATES for seed in seeds]
        for future in as_completed(futures):
            name, error = future.result()
            samples.setdefault(name, []).append(error)
    for spec in MIRROR_CANDIDATES:
        trial = Scheme(scheme.name, scheme.m1, scheme.strings, scheme.divider, scheme.tap, scheme.follower, spec,
                       scheme.array, scheme.cascode)
        runs = run_tasks(mismatch_tasks(trial, seeds, root, groups=("mirrors",)), workers, f"{spec.name} in the loop")
        errors = samples[spec.name]
        mean = sum(errors) / len(errors)
        sigma = (sum((error - mean) ** 2 for error in errors) / (len(errors) - 1)) ** 0.5
        found[spec.name] = {"unit": spec.unit.name, "gate_area_um2": spec.input_units * spec.unit.width
                            * spec.unit.length * spec.unit.stack, "mirror_sigma_pct": sigma,
                            "loop_sigma_pct": mismatch_figures(runs)["mirrors"]["sigma_pct"]}
        print(f"reference: {spec.name}: mirror {sigma:.3f} %, in the loop {found[spec.name]['loop_sigma_pct']:.3f} %",
              flush=True)
    return found


def describe(scheme):
    return {"name": scheme.name, "m1": scheme.m1.name, "strings": scheme.strings, "m1_squares": scheme.m1_squares,
            "divider": scheme.divider.name, "k": scheme.k, "array": scheme.array.name,
            "mirror": scheme.mirror.name}


KIT_CORNERS = tuple(corner.name for corner in CROSSINGS)


def cross_names(kind):
    """The kit's crossings with ss and ff replaced by the cross corners of one kind, wtyp or wopp"""

    kept = [name for name in KIT_CORNERS if not name.startswith(("ss", "ff"))]
    return kept + [corner.name for corner in CROSSED if f"_{kind}" in corner.name]


def study_point(scheme, corners_found, seeds, workers, root):
    """The chosen point's fresh draw, mirror sizing and ratio over temperature at each corner's own code"""

    summary = summarise(corners_found, KIT_CORNERS)
    codes = {corner: min(loop.CODES - 1, max(0, round(summary["codes"][corner.name])))
             for corner in CROSSINGS if corner.res == "typ"}
    sweeps = run_tasks(sweep_tasks(scheme, codes, root), workers, f"{scheme.name} over temperature")
    curves = {}
    for _, corner, _, _, run in sweeps:
        held = codes[next(item for item in codes if item.name == corner)]
        curves[corner] = {"code": held, "temps": list(SWEEP_TEMPS),
                          "ratio": [run.codes[held]["ratio"], *(run.temps[temp]["ratio"] for temp in SWEEP_TEMPS[1:])]}
    fresh = mismatch_figures(run_tasks(mismatch_tasks(scheme, seeds, root, groups=(None,)), workers,
                                       f"{scheme.name} fresh draw"))
    mirrors = mirror_sizing(scheme, SIGN_OFF_SEEDS, workers, root)
    return {"scheme": describe(scheme), "summary": summary, "temperature": curves, "fresh": fresh["all"],
            "fresh_seeds": [seeds[0], seeds[-1]], "mirrors": mirrors, "commit": commit()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schemes", nargs="+", default=list(SCHEMES), help="schemes to study")
    parser.add_argument("--reduced", action="store_true", help="tt and ss only, no mismatch")
    parser.add_argument("--seeds", type=int, default=len(SIGN_OFF_SEEDS), help="mismatch samples, seeds from 1")
    parser.add_argument("--point", help="a studied scheme: its fresh draw, mirror sizing and temperature sweep")
    parser.add_argument("-j", "--workers", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--out", type=Path, default=Path("build/reference_study"))
    options = parser.parse_args(argv)

    try:
        names = [options.point] if options.point else options.schemes
        unknown = [name for name in names if name not in SCHEMES]
        if unknown:
            raise LoopError(f"unknown schemes {', '.join(unknown)}; known are {', '.join(SCHEMES)}")
        if options.workers < 1 or options.seeds < 0:
            raise LoopError("workers must be 1 or more and seeds 0 or more")
        options.out.mkdir(parents=True, exist_ok=True)
        results_path = options.out / "results.json"
        results = json.loads(results_path.read_text()) if results_path.is_file() else {}
        if options.point:
            if options.point not in results:
                raise LoopError(f"{results_path} has no run of {options.point}; study the scheme first")
            point = study_point(SCHEMES[options.point], results[options.point]["corners"], FRESH_SEEDS,
                                options.workers, options.out / "runs")
            (options.out / "point.json").write_text(json.dumps(point, indent=1))
            print(f"reference: wrote {options.out / 'point.json'}", flush=True)
            return 0
        corners = REDUCED if options.reduced else CROSSINGS + CROSSED
        seeds = () if options.reduced else tuple(range(1, options.seeds + 1))
        for name in names:
            results[name] = study_scheme(SCHEMES[name], corners, seeds, options.workers, options.out / "runs")
            results_path.write_text(json.dumps(results, indent=1))
    except (LoopError, figures.FigureError) as error:
        print(f"reference: error: {error}", file=sys.stderr)
        return 1
    print(f"reference: wrote {results_path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
