"""Reference loop study, part two: the chosen loop's headroom, supply change, stability, current and area"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path


from jerlin.devices import DeviceError, DeviceSpec
from jerlin.layout.draw import LayoutError
from jerlin.layout.array import ArraySpec, draw_array
from jerlin.layout.mirror import MirrorSpec
from jerlin.study import headroom, reference
from jerlin.study.headroom import (CURRENT_CODES, CURRENT_POINTS, HEADROOM_CODES, HEADROOM_POINTS, HIGH_VDD,
                                   LOW_VDD, SUPPLY_POINTS)
from jerlin.study.loop import CROSSINGS, TEMPERATURE, Corner, LoopError

HOLD_CODE = 15


def corner(process, res="typ"):
    return Corner(process if res == "typ" else f"{process}_r{res}", process, res)


def _task(arguments):
    kind, scheme, key, root = arguments
    folder = Path(root) / f"worker_{os.getpid()}"
    if kind == "headroom":
        process, res, temp, code = key
        return kind, key, headroom.headroom(scheme, corner(process, res), temp, LOW_VDD, code, folder)
    if kind == "supply":
        process, temp = key
        return kind, key, headroom.supply_change(scheme, corner(process), temp, HOLD_CODE, folder, (LOW_VDD, HIGH_VDD))
    if kind == "current":
        process, code = key
        return kind, key, headroom.headroom(scheme, corner(process, "bcs"), 85.0, HIGH_VDD, code, folder)
    if kind == "kick":
        return kind, key, headroom.kick(scheme, next(item for item in CROSSINGS if item.name == key), TEMPERATURE,
                                        1.2, HOLD_CODE, folder)
    raise LoopError(f"unknown task {kind}")


def tasks(scheme, root):
    found = [("headroom", scheme, (process, res, temp, code), root) for process, temp in HEADROOM_POINTS
             for res in ("typ", "bcs", "wcs") for code in HEADROOM_CODES]
    found += [("supply", scheme, key, root) for key in SUPPLY_POINTS]
    found += [("current", scheme, (process, code), root) for process in CURRENT_POINTS for code in CURRENT_CODES]
    found += [("kick", scheme, item.name, root) for item in CROSSINGS]
    return found


def run(scheme, workers, root):
    """Every figure of part two for one attempt; the first failing deck stops it with its name"""

    scheme.check()
    results = {"headroom": {}, "supply": {}, "current": {}, "kick": {}}
    for kind, key, value in reference.run_tasks(tasks(scheme, root), workers, scheme.name, _task, "fit"):
        results[kind][" ".join(str(part) for part in key) if isinstance(key, tuple) else key] = value
    return results


def summary(results):
    """Least margin and its device over the headroom points, worst supply change, longest settling, largest current"""

    margins = {}
    for key, (found, _, _) in results["headroom"].items():
        for label, value in found.items():
            margins[f"{key}: {label}"] = value
    least = min(margins, key=margins.get)
    shorts = headroom.short(margins)
    supply = {key: value[0] for key, value in results["supply"].items()}
    worst_supply = max(supply, key=lambda key: abs(supply[key]))
    settle = {key: value[0] for key, value in results["kick"].items()}
    ringing = sorted(key for key, value in settle.items() if value is None)
    slowest = max((key for key in settle if settle[key] is not None), key=settle.get, default=None)
    currents = {key: value[1] for key, value in results["current"].items()}
    largest = max(currents, key=currents.get)
    return {"least_margin_mv": 1000 * margins[least], "least_margin_at": least, "short": shorts,
            "supply_worst_pct": supply[worst_supply], "supply_worst_at": worst_supply,
            "ringing": ringing, "settle_slowest_us": None if slowest is None else 1e6 * settle[slowest],
            "settle_slowest_at": slowest, "current_largest_ua": 1e6 * currents[largest], "current_largest_at": largest}


def area(scheme, cache):
    """Areas in um2 of the loop's PMOS mirror devices in one array, their cascodes in another, and each other
    device, or group of like devices, in an array of its own"""

    unit = scheme.mirror.unit
    pmos = ArraySpec("area_pmos", unit, rows=4, columns=5,
                     segments=(("m3", 4), ("m4", 4), ("iref", 4), ("isense_in", 4), ("isense_out", 4)))
    cascodes = ArraySpec("area_pmos_cascodes", unit, rows=4, columns=5,
                         segments=(("m3", 4), ("m4", 4), ("iref", 4), ("isense_in", 4), ("isense_out", 4)))
    replicas = 2 if scheme.bias == "followers" else 1
    nmos = [ArraySpec("area_m1", scheme.m1, rows=1, columns=scheme.strings + replicas,
                      segments=(("m1", scheme.strings), ("replica", replicas))),
            ArraySpec("area_m2", scheme.follower, rows=1, columns=1, segments=(("m2", 1),)),
            ArraySpec("area_cascode", scheme.cascode, rows=1, columns=1, segments=(("mcn", 1),)),
            ArraySpec("area_gain", scheme.gain, rows=1, columns=1, segments=(("mg", 1),)),
            ArraySpec("area_gain_load", scheme.gain_load, rows=1, columns=1, segments=(("mgl", 1),))]
    if scheme.bias == "followers":
        nmos.append(ArraySpec("area_shifters", scheme.shifter, rows=1, columns=2, segments=(("iref", 1), ("isense", 1))))
    else:
        nmos.append(ArraySpec("area_bias_diode", scheme.bias_diode, rows=1, columns=1, segments=(("mbp", 1),)))
    if scheme.compensation is not None:
        nmos.append(ArraySpec("area_compensation", scheme.compensation, rows=1, columns=1, segments=(("mcc", 1),)))
    found = {}
    for spec in [pmos, cascodes, *nmos]:
        try:
            layout = draw_array(spec, cache)
        except (LayoutError, DeviceError) as error:
            raise LoopError(f"{spec.name}: {error}") from error
        box = layout.cell(spec.name).bbox()
        found[spec.name] = box.width() * box.height() * layout.dbu ** 2
    return found


COMPENSATION = DeviceSpec("sg13_lv_nmos", 10.0, 10.0)

# Part one's M1 strings of four 0.25/9.5 um devices don't fit between the tap strips (LU.b allows 9.22 um at
# four gates), so every attempt draws them at 9.2 um
M1 = DeviceSpec("sg13_lv_nmos", 0.25, 9.2, stack=4)

# Each attempt changes the chosen point's loop; the first takes part one's point with device biases
FIRST = dataclasses.replace(reference.SCHEMES["narrow"], name="first", m1=M1, bias="devices",
                            compensation=COMPENSATION)

# The second follows each mirror's input with its cascode gate, and raises d with a longer gain stage; the
# third adds output mirrors of twice the W/L, for less VSG, and a wider follower M2
SECOND = dataclasses.replace(FIRST, name="second", bias="followers", shifter=DeviceSpec("sg13_lv_nmos", 1.0, 4.0),
                             gain=DeviceSpec("sg13_lv_nmos", 0.25, 9.2, stack=4))
WIDE_MIRROR = MirrorSpec("mirror_w8_l5", DeviceSpec("sg13_lv_pmos", 8.0, 5.0), 4, 4, 2, cascode=True)
THIRD = dataclasses.replace(SECOND, name="third", mirror=WIDE_MIRROR,
                            follower=DeviceSpec("sg13_lv_nmos", 10.0, 1.0, fingers=10))
ATTEMPTS = {scheme.name: scheme for scheme in (FIRST, SECOND, THIRD)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--attempts", nargs="+", default=list(ATTEMPTS), help="attempts to run")
    parser.add_argument("-j", "--workers", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--out", type=Path, default=Path("build/reference_study"))
    options = parser.parse_args(argv)

    path = options.out / "fit.json"

    def measure(name):
        results = run(ATTEMPTS[name], options.workers, options.out / "runs")
        return {"results": results, "summary": summary(results), "area_um2": area(ATTEMPTS[name], options.out / "devices")}

    try:
        reference.record(options.attempts, ATTEMPTS, "attempts", options.workers, path, measure, "fit")
    except LoopError as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    print(f"fit: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
