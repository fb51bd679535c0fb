"""Trim study: three ways to switch the sensing cell's segments, held against the supply row on the loop"""

import argparse
import dataclasses
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from jerlin import cells, kit
from jerlin.benches import switched as switched_bench
from jerlin.benches.common import BenchError
from jerlin.characterise.report import commit
from jerlin.devices import DeviceError
from jerlin.layout.draw import LayoutError
from jerlin.layout.switched import draw_switched
from jerlin.schematic import write_netlist
from jerlin.study import fit, headroom
from jerlin.study.loop import Corner, LoopError

HOLD_CODE = 15
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0.0, 27.0, 85.0)
PIN_PAIRS = (("low", "low"), ("low", "high"), ("high", "low"), ("high", "high"))
CURRENT_PROCESSES = ("ss", "sf")
CURRENT_CODES = (0, 15, 31)

# A level that does not follow vdd stays below its least value
FIXED_LEVEL = 1.0

# The chosen cell and its two rivals: steering pairs with gates at vdd, and thick-oxide series switches at their
# segment's W/L with gates at a level that does not follow vdd, an ideal source here
WAYS = {
    "wide": (cells.SENSING_CELL, "vdd"),
    "steering": (cells.SENSING_STEERED, "vdd"),
    "level": (dataclasses.replace(cells.SENSING_CELL, name="sensing_level", switch_ratio=1.0, switch_length=6.1),
              FIXED_LEVEL),
}


def loop_of(way):
    array, gate = WAYS[way]
    return dataclasses.replace(fit.FIRST, name=way, array=array, switch_gate=gate)


def header(folder, process, temp, kit_name=kit.KIT):
    path = Path(folder) / f"header_{process}_{temp:g}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([*Corner(process, process).header(kit_name), f".temp {temp:g}", ""]))
    return path


def _task(arguments):
    kind, way, key, root = arguments
    folder = Path(root) / f"worker_{os.getpid()}"
    scheme = loop_of(way)
    if kind == "supply":
        process, temp, pins = key
        return kind, way, key, headroom.supply_change(scheme, Corner(process, process), temp, HOLD_CODE, folder,
                                                      (headroom.LOW_VDD, headroom.HIGH_VDD), pins=pins)
    if kind == "current":
        process, code = key
        return kind, way, key, headroom.headroom(scheme, fit.corner(process, "bcs"), 85.0, headroom.HIGH_VDD, code,
                                                 folder)[1]
    if kind == "leakage":
        array = scheme.array
        place = folder / f"{array.name}_leakage"
        netlist = write_netlist(array, place / f"{array.name}.spice")
        try:
            found = switched_bench.measure(array, header(place, "ff", 85.0), netlist, place, headroom.LOW_VDD,
                                           leakage=True, density_na=40.7)
        except (BenchError, headroom.SpiceError) as error:
            raise LoopError(f"{place}: {error}") from error
        return kind, way, key, found["off_share_pct"]
    raise LoopError(f"unknown task {kind}")


def tasks(way, root):
    found = [("supply", way, (process, temp, pins), root) for process in PROCESSES for temp in TEMPERATURES
             for pins in PIN_PAIRS]
    found += [("current", way, (process, code), root) for process in CURRENT_PROCESSES for code in CURRENT_CODES]
    found.append(("leakage", way, "ff 85", root))
    return found


def area(way, cache):
    array = WAYS[way][0]
    try:
        layout = draw_switched(array, cache)
    except (LayoutError, DeviceError) as error:
        raise LoopError(f"{array.name}: {error}") from error
    box = layout.cell(array.name).bbox()
    return box.width() * box.height() * layout.dbu ** 2


def run(way, workers, root):
    """Every figure of one way; the first failing deck stops it with its name"""

    loop_of(way).check()
    results = {"supply": {}, "current": {}, "leakage": {}}
    jobs = tasks(way, root)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_task, job) for job in jobs]
        for done, future in enumerate(as_completed(futures), 1):
            try:
                kind, _, key, value = future.result()
            except LoopError as error:
                for other in futures:
                    other.cancel()
                raise LoopError(f"{way}: {error}") from error
            label = key if isinstance(key, str) else " ".join(str(part) if not isinstance(part, tuple)
                                                              else "/".join(part) for part in key)
            results[kind][label] = value
            if done % 10 == 0 or done == len(futures):
                print(f"trim: {way}: {done} of {len(futures)} runs", flush=True)
    return results


def summary(results):
    """Worst supply change and where, largest supply current and the all-off share"""

    supply = {key: value[0] for key, value in results["supply"].items()}
    worst = max(supply, key=lambda key: abs(supply[key]))
    currents = {key: value for key, value in results["current"].items()}
    largest = max(currents, key=currents.get)
    return {"supply_worst_pct": supply[worst], "supply_worst_at": worst,
            "current_largest_ua": 1e6 * currents[largest], "current_largest_at": largest,
            "leakage_pct": results["leakage"]["ff 85"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ways", nargs="+", default=list(WAYS), help="ways to study")
    parser.add_argument("-j", "--workers", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--out", type=Path, default=Path("build/trim_study"))
    options = parser.parse_args(argv)

    try:
        unknown = [name for name in options.ways if name not in WAYS]
        if unknown:
            raise LoopError(f"unknown ways {', '.join(unknown)}; known are {', '.join(WAYS)}")
        if options.workers < 1:
            raise LoopError("workers must be 1 or more")
        options.out.mkdir(parents=True, exist_ok=True)
        path = options.out / "trim.json"
        found = json.loads(path.read_text()) if path.is_file() else {}
        for way in options.ways:
            results = run(way, options.workers, options.out / "runs")
            found[way] = {"results": results, "summary": summary(results),
                          "area_um2": area(way, options.out / "devices"), "commit": commit()}
            path.write_text(json.dumps(found, indent=1))
            print(f"trim: {way}: {json.dumps(found[way]['summary'])}, area {found[way]['area_um2']:.0f} um2",
                  flush=True)
    except LoopError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    print(f"trim: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
