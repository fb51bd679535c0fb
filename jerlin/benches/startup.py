"""Sensor start-up bench: en rising, en falling and a supply ramp, against the operating point"""

import math
import sys
from pathlib import Path

from jerlin.benches import spice, tsense
from jerlin.benches.common import BenchError, run_at_supply
from jerlin.benches.spice import SpiceError

NAME = "startup"
CODE = 15

# Edges and lengths of the three transients. They integrate by Gear's method: the trapezoidal rule left the
# settled sensor flipping between two states on alternate steps, 25 % apart in Isense at tt, 0 C, 1.08 V, and
# stopped a supply ramp with a time step too small at VGS1. The tolerances are tighter than ngspice's defaults
# for the same reason: with a current tolerance of 1 pA en rising aborted at VGS1 at tt, rppd bcs, 0 C, 1.32 V, and
# with 10 fA alone at ff, 0 C, 1.08 V and at tt, rppd bcs, 0 C, 1.08 V.
TOLERANCES = "abstol=1e-14 reltol=1e-4"

EDGE_AT = 2e-6
EDGE_SECONDS = 100e-9
RAMP_SECONDS = 10e-6
STOP = 100e-6
MAX_STEP = 200e-9

# How a start and its settling are judged
START_SHARE = 0.9
STAY_BAND = 0.01
STAY_SECONDS = 20e-6
SETTLE_BAND = 0.01
OFF_SHARE = 0.01


def sources(vdd, code, case):
    """Source lines of vdd, en and the trim pins for one case, each a PWL where it moves"""

    rise = f"pwl(0 0 {EDGE_AT:g} 0 {EDGE_AT + EDGE_SECONDS:g} {vdd:g})"
    fall = f"pwl(0 {vdd:g} {EDGE_AT:g} {vdd:g} {EDGE_AT + EDGE_SECONDS:g} 0)"
    ramp = f"pwl(0 0 {RAMP_SECONDS:g} {vdd:g})"
    trims = tsense.trim_levels(code, vdd)
    if case in ("rise", "fall"):
        lines = [f"Vvdd vdd 0 {vdd:g}", f"Ven en 0 {rise if case == 'rise' else fall}"]
        lines += [f"V{port} {port} 0 {value:g}" for port, value in trims.items()]
    elif case == "ramp":
        lines = [f"Vvdd vdd 0 {ramp}", f"Ven en 0 {ramp}"]
        lines += [f"V{port} {port} 0 {ramp if value else 0}" for port, value in trims.items()]
    else:
        raise BenchError(f"unknown case {case!r}")
    return lines


def transient_deck(header, netlist, vdd, case, code=CODE):
    """The sensor through one case, its currents written out. Only en falling starts from the closed loop, so only
    it keeps the nodeset."""

    ports = tsense.ports_of(netlist)
    lines = [f"* {tsense.TOP} start-up, {case}, {vdd:g} V, code {code}", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f"Xdut {' '.join(ports)} {tsense.TOP}"]
    lines += sources(vdd, code, case)
    lines += [f"Visense isense 0 {tsense.PIN_VOLTS:g}", f"Viref iref 0 {tsense.PIN_VOLTS:g}", "Vvss vss 0 0"]
    if case == "fall":
        lines.append(tsense.NODESET)
    lines += [".control", tsense.OP_METHOD, f"option method=gear {TOLERANCES}",
              f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
              f"wrdata {case}.txt i(Visense) i(Viref) i(Vvdd)", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(header, netlist, folder, vdd, code=CODE):
    """Isense, Iref and the supply current at the operating point, en high"""

    lines = tsense.circuit(header, netlist, vdd, code) + [".control", tsense.OP_METHOD, "op", *tsense.point_lines("dc"),
                                                         ".endc", ".end", ""]
    log = spice.run("\n".join(lines), folder, "op")
    values = spice.read_values(log, [f"{name}_dc" for name in tsense.POINT_FIGURES])
    tsense.check_point(values, "dc")
    return values["isense_dc"], values["iref_dc"], values["idd_dc"]


def read_transient(path):
    """Times and the currents into isense and iref and out of vdd, each positive when the sensor draws"""

    rows = spice.read_columns(path, 6)
    times = [row[0] for row in rows]
    if len(times) < 10 or times[-1] < STOP * 0.999:
        raise BenchError(f"{path} stops at {times[-1]:g} s of {STOP:g} s")
    return times, [row[1] for row in rows], [row[3] for row in rows], [-row[5] for row in rows]


def started(times, iref, iref_dc):
    """1 when Iref reaches START_SHARE of its DC value and stays within STAY_BAND of it over the last
    STAY_SECONDS, else 0"""

    if iref_dc <= 0 or not math.isfinite(iref_dc):
        raise BenchError(f"DC Iref of {iref_dc!r} A is no reference")
    reached = any(value >= START_SHARE * iref_dc for value in iref)
    tail = [value for time, value in zip(times, iref) if time >= times[-1] - STAY_SECONDS]
    stays = all(abs(value / iref_dc - 1) <= STAY_BAND for value in tail)
    return int(reached and stays)


def settle_seconds(times, ratios, start=EDGE_AT):
    """Time from start until the ratio stays within SETTLE_BAND of the transient's final value"""

    final = ratios[-1]
    outside = [time for time, ratio in zip(times, ratios) if time >= start and abs(ratio / final - 1) > SETTLE_BAND]
    return (outside[-1] - start) if outside else 0.0


def fall_seconds(times, iref, iref_dc, start=EDGE_AT):
    """Time from en falling until Iref drops below OFF_SHARE of its DC value for good"""

    above = [time for time, value in zip(times, iref) if time >= start and value > OFF_SHARE * iref_dc]
    if above and above[-1] >= times[-1] - STAY_SECONDS:
        raise BenchError(f"Iref is still {iref[-1]:g} A at the end, en low")
    return (above[-1] - start) if above else 0.0


def run_case(header, netlist, folder, vdd, case):
    """The transient of one case; None when ngspice aborts it, which counts as no start"""

    run_folder = Path(folder) / case
    try:
        spice.run(transient_deck(header, netlist, vdd, case), run_folder, case)
    except SpiceError as error:
        print(f"{NAME}: {case}: the transient aborted, counted as no start: {error}", flush=True)
        return None
    return read_transient(run_folder / f"{case}.txt")


def measure(header, netlist, folder, vdd):
    print(f"{NAME}: operating point at {vdd:g} V, code {CODE}", flush=True)
    isense_dc, iref_dc, _ = operating_point(header, netlist, Path(folder) / "op", vdd)
    ratio_dc = isense_dc / iref_dc

    # Count a start that fails as never settled
    figures = {"settle_us": 1e6 * STOP, "final_vs_op_pct": 100.0}

    # Start from en rising, and from the supply ramp with en high
    starts = []
    for case in ("rise", "ramp"):
        print(f"{NAME}: {case}, {1e6 * STOP:g} us", flush=True)
        found = run_case(header, netlist, folder, vdd, case)
        if found is None:
            starts.append(0)
            continue
        times, isense, iref, _ = found
        starts.append(started(times, iref, iref_dc))
        if case == "rise":
            ratios = [sense / reference if reference > 0 else 0.0 for sense, reference in zip(isense, iref)]
            if starts[-1]:
                figures["settle_us"] = 1e6 * settle_seconds(times, ratios)
            figures["final_vs_op_pct"] = 100 * (ratios[-1] / ratio_dc - 1)
    figures["started"] = min(starts)
    figures["started_en"], figures["started_ramp"] = starts

    # Switch off with en falling
    print(f"{NAME}: fall, {1e6 * STOP:g} us", flush=True)
    found = run_case(header, netlist, folder, vdd, "fall")
    if found is None:
        raise BenchError("the transient of en falling aborted")
    times, isense, iref, idd = found
    figures["off_us"] = 1e6 * fall_seconds(times, iref, iref_dc)
    figures["off_current_na"] = 1e9 * idd[-1]
    return figures


def main(argv=None):
    return run_at_supply(NAME, __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
