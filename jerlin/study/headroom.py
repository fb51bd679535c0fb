"""Reference loop study, part two: headroom, supply change, stability and supply current of the loop"""

import math
from dataclasses import dataclass
from pathlib import Path

from jerlin import kit
from jerlin.benches import spice
from jerlin.benches.spice import SpiceError
from jerlin.study.loop import LoopError, circuit_lines, code_levels, gate_volts, pin_volts, point_lines

KINDS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}

# A saturated device keeps this much more VDS than PSP's saturation voltage vdss
LEAST_MARGIN = 0.0

# Kick of the plan's stability case: 20 nA for 200 ns into the loop's drain node
KICK_AMPS = 20e-9
KICK_START = 1e-6
KICK_LENGTH = 200e-9
KICK_STOP = 40e-6
KICK_STEP = 20e-9
SETTLE_SHARE = 0.01


@dataclass(frozen=True)
class Watched:
    """A device that must stay saturated: its label, the path of its model instance, and its kind"""

    label: str
    path: str
    kind: str


def _path(instance, kind, inside=None):
    model = KINDS[kind]
    prefix = f"x{inside}." if inside else ""
    return f"n.{prefix}x{instance.lower()}.{model}"


def watched(scheme):
    """Devices of the loop that must be saturated; a stack by its device at the drain, S1"""

    def top(name, unit):
        return f"{name}S1" if unit.stack > 1 else name

    devices = [Watched("m1", _path(top("m1_1", scheme.m1), scheme.m1.kind), scheme.m1.kind),
               Watched("m2", _path(top("m2", scheme.follower), scheme.follower.kind), scheme.follower.kind),
               Watched("m4", _path(top("m4_1", scheme.mirror.unit), scheme.mirror.unit.kind), scheme.mirror.unit.kind),
               Watched("m4 cascode", _path(top("m4c_1", scheme.mirror.unit), scheme.mirror.unit.kind),
                       scheme.mirror.unit.kind),
               Watched("nmos cascode", _path(top("mcn", scheme.cascode), scheme.cascode.kind), scheme.cascode.kind)]
    unit = scheme.mirror.unit
    for cell, label in (("iref", "iref mirror"), ("isense", "isense mirror")):
        for device, part in (("MI1", "input"), ("MIC1", "input cascode"), ("MO1", "output"), ("MOC1", "output cascode")):
            devices.append(Watched(f"{label} {part}", _path(top(device, unit), unit.kind, cell), unit.kind))
    sense = scheme.array.sense_devices()[0][1]
    devices.append(Watched("sense device", _path(top("M1", sense), sense.kind, "sense"), sense.kind))
    replicas = {"devices": ("mr",), "followers": ("mr1", "mr2")}.get(scheme.bias, ())
    devices += [Watched(f"replica string {name}", _path(top(name, scheme.m1), scheme.m1.kind), scheme.m1.kind)
                for name in replicas]
    if scheme.bias != "ideal":
        devices += [Watched("gain stage", _path(top("mg", scheme.gain), scheme.gain.kind), scheme.gain.kind),
                    Watched("gain load", _path(top("mgl", scheme.gain_load), scheme.gain_load.kind),
                            scheme.gain_load.kind)]
    return devices


def margin_name(index):
    return f"margin_{index:02d}"


def headroom_deck(scheme, corner, temp, vdd, code, kit_name=kit.KIT):
    """One op: every watched device's VDS less its saturation voltage, the supply current and the ratio"""

    lines = circuit_lines(scheme, corner, vdd=vdd, code=code, kit_name=kit_name)
    lines += [f".temp {temp:g}", ".control", "op", *point_lines("h"), "let idd = -i(Vdd)", "print idd"]
    for index, device in enumerate(watched(scheme)):
        lines.append(f"let {margin_name(index)} = abs(@{device.path}[vds]) - abs(@{device.path}[vdss])")
        lines.append(f"print {margin_name(index)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def supply_deck(scheme, corner, temp, code, vdds, kit_name=kit.KIT, pins=("mid", "mid")):
    """One op at each supply, the ratio and supply current printed for each. A pin at its ceiling and switch
    gates that follow vdd move with it."""

    lines = circuit_lines(scheme, corner, vdd=vdds[0], code=code, kit_name=kit_name, pins=pins)
    lines += [f".temp {temp:g}", ".control"]
    for index, vdd in enumerate(vdds):
        lines.append(f"alter Vdd dc = {vdd:g}")
        lines += [f"alter {source} dc = {pin_volts(pin, vdd):g}" for source, pin in zip(("Visense", "Viref"), pins)]
        lines.append(f"alter Ven dc = {gate_volts(scheme, vdd):g}")
        lines += [f"alter V{port} dc = {level:g}" for port, level in code_levels(scheme, code, vdd).items()]
        lines += ["op", *point_lines(f"s{index}"), f"let idd_s{index} = -i(Vdd)", f"print idd_s{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def kick_deck(scheme, corner, temp, vdd, code, kit_name=kit.KIT):
    """The loop from its operating point, kicked with KICK_AMPS into its drain node, VGS1 written over time"""

    lines = circuit_lines(scheme, corner, vdd=vdd, code=code, kit_name=kit_name)
    lines += [f"Ikick 0 nd pulse(0 {KICK_AMPS:g} {KICK_START:g} 1n 1n {KICK_LENGTH:g} 1)", f".temp {temp:g}",
              ".control", f"tran {KICK_STEP:g} {KICK_STOP:g}", "wrdata kick.txt v(vgs1)", ".endc", ".end", ""]
    return "\n".join(lines)


def settling(times, values, start=KICK_START, share=SETTLE_SHARE):
    """(time in s from the kick until VGS1 stays within share of the kick's peak deviation from its final value,
    the peak deviation in V, the peak-to-peak of the last tenth of the run over that peak). The time is None
    where the loop keeps ringing."""

    if len(times) != len(values) or len(times) < 20:
        raise LoopError(f"{len(times)} time points are too few to judge the kick")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"VGS1 {value!r} is not a finite voltage")
    final = values[-1]
    if final <= 0:
        raise LoopError(f"VGS1 ends at {final:g} V, so the loop stopped")
    after = [(time, value - final) for time, value in zip(times, values) if time >= start]
    peak = max(abs(deviation) for _, deviation in after)
    if peak == 0:
        raise LoopError("the kick did not move VGS1")
    tail = [deviation for time, deviation in after if time >= times[-1] - (times[-1] - start) / 10]
    ripple = (max(tail) - min(tail)) / peak
    if ripple > share:
        return None, peak, ripple
    settled = max((time for time, deviation in after if abs(deviation) > share * peak), default=start)
    return settled - start, peak, ripple


def run(deck, folder, name, kit_name=kit.KIT):
    try:
        return spice.run(deck, folder, name, kit_name)
    except SpiceError as error:
        raise LoopError(f"{name}: {error}") from error


def read(log, names, deck):
    try:
        return spice.read_values(log, names)
    except SpiceError as error:
        raise LoopError(f"{deck}: {error}") from error


def headroom(scheme, corner, temp, vdd, code, folder, kit_name=kit.KIT):
    """Margins by device label in V, the supply current in A and the ratio"""

    name = f"{scheme.name}_{corner.name}_t{temp:g}_v{vdd:g}_c{code}_headroom"
    log = run(headroom_deck(scheme, corner, temp, vdd, code, kit_name), folder, name, kit_name)
    devices = watched(scheme)
    values = read(log, [margin_name(index) for index in range(len(devices))] + ["idd", "ratio_h", "iref_h"],
                  Path(folder) / f"{name}.sp")
    margins = {device.label: values[margin_name(index)] for index, device in enumerate(devices)}
    return margins, values["idd"], values["ratio_h"]


def supply_change(scheme, corner, temp, code, folder, vdds=(1.08, 1.32), kit_name=kit.KIT, pins=("mid", "mid")):
    """Ratio change in % from the first supply to the last, and the supply current at each"""

    name = f"{scheme.name}_{corner.name}_t{temp:g}_c{code}_{pins[0]}_{pins[1]}_supply"
    log = run(supply_deck(scheme, corner, temp, code, vdds, kit_name, pins), folder, name, kit_name)
    names = [f"{figure}_s{index}" for index in range(len(vdds)) for figure in ("ratio", "idd")]
    values = read(log, names, Path(folder) / f"{name}.sp")
    ratios = [values[f"ratio_s{index}"] for index in range(len(vdds))]
    return 100 * (ratios[-1] / ratios[0] - 1), [values[f"idd_s{index}"] for index in range(len(vdds))]


def kick(scheme, corner, temp, vdd, code, folder, kit_name=kit.KIT):
    """Settling time in s after the kick, None where the loop keeps ringing, the peak deviation of VGS1 and the
    last tenth's ripple over it"""

    name = f"{scheme.name}_{corner.name}_t{temp:g}_v{vdd:g}_kick"
    run(kick_deck(scheme, corner, temp, vdd, code, kit_name), folder, name, kit_name)
    try:
        rows = spice.read_columns(Path(folder) / "kick.txt", 2)
    except SpiceError as error:
        raise LoopError(f"{name}: {error}") from error
    return settling([row[0] for row in rows], [row[1] for row in rows])


def short(margins, least=LEAST_MARGIN):
    """Labels of the devices whose margin is below least, the smallest first"""

    for label, value in margins.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"margin of {label} is {value!r}, not a finite voltage")
    return sorted((label for label, value in margins.items() if value < least), key=margins.get)


# Points of the study
HEADROOM_POINTS = tuple((process, temp) for process, temp in (("ss", 0.0), ("ss", 85.0), ("ff", 85.0)))
HEADROOM_CODES = (0, 31)
SUPPLY_POINTS = tuple((process, temp) for process in ("tt", "ss", "ff") for temp in (0.0, 27.0, 85.0))
CURRENT_POINTS = ("ss", "sf", "ff")
CURRENT_CODES = (0, 15, 31)
LOW_VDD = 1.08
HIGH_VDD = 1.32
