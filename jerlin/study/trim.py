"""Trim study: three ways to switch the sensing cell's segments, held against the supply row on the loop"""

import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

from jerlin import cells, kit
from jerlin.benches import switched as switched_bench
from jerlin.benches.common import BenchError
from jerlin.characterise.report import commit, list_table
from jerlin.devices import DeviceError
from jerlin.layout.draw import LayoutError
from jerlin.layout.switched import draw_switched
from jerlin.schematic import write_netlist
from jerlin.study import fit, headroom, reference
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
    for kind, _, key, value in reference.run_tasks(tasks(way, root), workers, way, _task, "trim"):
        label = key if isinstance(key, str) else " ".join(str(part) if not isinstance(part, tuple)
                                                          else "/".join(part) for part in key)
        results[kind][label] = value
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


def tables(found):
    """The study's tables as reStructuredText: the ways side by side, then each way's supply change"""

    rows = []
    for way, entry in found.items():
        summary = entry["summary"]
        array, gate = WAYS[way]
        level = "vdd" if gate == "vdd" else f"{gate:g} V"
        rows.append([f"``{way}``", f"``{array.name}``", level,
                     f"{summary['supply_worst_pct']:+.3f} % ({summary['supply_worst_at']})",
                     f"{summary['leakage_pct']:.2f} %",
                     f"{summary['current_largest_ua']:.2f} µA ({summary['current_largest_at']})",
                     f"{entry['area_um2']:,.0f}"])
    header = ["Way", "Cell", "Switch gates", "Worst ratio change, 1.08 to 1.32 V", "All-off share at ff, 85 °C",
              "Largest supply current, 85 °C, 1.32 V, rppd bcs", "Cell area (µm²)"]
    parts = [f".. Generated by python3 -m jerlin.study.trim --report at {commit()}, on the results of python3 -m "
             f"jerlin.study.trim at {next(iter(found.values()))['commit']}. Do not edit.\n",
             list_table("Three ways to switch the segments", header, rows)]
    for way, entry in found.items():
        supply = entry["results"]["supply"]
        rows = []
        for process in PROCESSES:
            for temp in TEMPERATURES:
                rows.append([f"{process}, {temp:g} °C", *(f"{supply[f'{process} {temp} {a}/{b}'][0]:+.3f}"
                                                         for a, b in PIN_PAIRS)])
        title = (f"Way {way}: ratio change in % from 1.08 to 1.32 V at code 15, isense and iref pins at 0.4 V (low) "
                 f"or vdd − 0.45 V (high)")
        parts.append(list_table(title, ["Corner", *(f"{a}, {b}" for a, b in PIN_PAIRS)], rows))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ways", nargs="+", default=list(WAYS), help="ways to study")
    parser.add_argument("-j", "--workers", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--out", type=Path, default=Path("build/trim_study"))
    parser.add_argument("--report", type=Path, nargs="?", const=Path("study/trim/tables.rst"),
                        help="write the tables of the last run's results, and run nothing")
    options = parser.parse_args(argv)

    if options.report:
        try:
            found = json.loads((options.out / "trim.json").read_text())
            text = tables(found)
        except (OSError, ValueError, KeyError) as error:
            print(f"trim: error: {error}", file=sys.stderr)
            return 1
        options.report.parent.mkdir(parents=True, exist_ok=True)
        options.report.write_text(text)
        print(f"trim: wrote {options.report}", flush=True)
        return 0

    path = options.out / "trim.json"

    def measure(way):
        results = run(way, options.workers, options.out / "runs")
        return {"results": results, "summary": summary(results), "area_um2": area(way, options.out / "devices")}

    try:
        reference.record(options.ways, WAYS, "ways", options.workers, path, measure, "trim")
    except LoopError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    print(f"trim: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
