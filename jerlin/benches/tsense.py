"""Sensor benches: operating points with the headroom of every device that must saturate, and the supply sweep"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from jerlin.benches import spice
from jerlin.benches.common import BenchError, finish, signoff_inputs, signoff_temp, signoff_vdd
from jerlin.netlist import logical_lines

NAME = "tsense"
TOP = "tsense"
PORTS = ("vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "trim4", "isense", "iref")
CODES = 32
BITS = 5

# Supplies, the specification's pins held mid-range, and the readout's range of each pin
LOW_VDD = 1.08
HIGH_VDD = 1.32
PIN_VOLTS = 0.5
PIN_LOW = 0.4
PIN_HEADROOM = 0.45

# The amplifier holds the divider's top at VGS1; an operating point farther off than this is no closed loop
LOOP_TOLERANCE = 0.01

# How ngspice finds each operating point: gmin stepping, then source stepping, then a transient from power-up of
# 200 us by Gear's method. Newton from the nodeset alone failed at every point. A gmin factor of 3 in place of 10
# takes a fifth less time with ratios within 2e-6. The kit's transient of 10 us by the trapezoidal rule stopped
# before the tap and the cascode's gain stage settled, 14 mV off the closed loop with Isense 13 % low at tt, 27 C,
# 1.08 V, code 0, both pins high. By the trapezoidal rule even 200 us left Iref 19 % low there with the loop closed,
# where Gear's method lands within 2e-6 of the point that gmin stepping finds.
OP_METHOD = "option noopiter gminfactor=3 method=gear\noptran 0 1 1 100n 200u 0"

# Newton's first guess of every operating point: without it, one point of 270 over the crossings, fs with rppd wcs
# at 0 C, 1.08 V, code 15, fell back on ngspice's transient op and stopped short of the closed loop
NODESET = ".nodeset v(xdut.vgs1)=0.42 v(xdut.top)=0.42 v(xdut.xreference.tail)=0.3"

# Points of the op bench at each crossing, and the codes of the supply bench until the calibration search lands
HEADROOM_TEMPS = (0.0, 85.0)
HEADROOM_CODES = (0, 31)
SUPPLY_CODES = (0, 15, 31)
SUPPLY_PARAMETERS = ("SIGNOFF_SENSE_PIN_HIGH", "SIGNOFF_REF_PIN_HIGH")

# The point bench's code and its step for the TCC by central difference
POINT_CODE = 15
POINT_STEP_K = 1.0

# Kicks into the amplifier's output and the regulated cascode's gate, and how their settling is judged
KICK_NODES = (("pg", "amplifier"), ("casn", "cascode"))
KICK_AMPS = 20e-9
KICK_SECONDS = 200e-9
KICK_START = 2e-6
KICK_STOP = 50e-6
KICK_STEP = 50e-9
KICK_FINAL = 5e-6
KICK_BAND = 0.01


@dataclass(frozen=True)
class Watched:
    """A device that must be saturated: its label, the path of its kit instance below the sensor, its model and how
    it is judged. A stack is judged by its device at the drain. A diode-connected stack is judged as one string,
    its whole VDS against the saturation voltage of its device at the source, which sees the string's whole VGS."""

    label: str
    path: str
    model: str
    string: str = None
    code: int = None

    def expression(self, top="xdut"):
        device = f"@n.{top}.{self.path}.{self.model}"
        if self.string:
            return f"abs(v({top}.{self.string})) - abs({device}[vdss])"
        return f"abs({device}[vds]) - abs({device}[vdss])"


NMOS = "nsg13_lv_nmos"
PMOS = "nsg13_lv_pmos"

# Every device of the sensor that must be saturated, from the schematic's blocks and the library cells' instance
# names. A segment of the sensing array is judged only at a code that switches it on.
WATCHED = (
    Watched("M1, one string", "xreference.xloop.xm1_1s4", NMOS, string="vgs1"),
    Watched("amplifier tail", "xreference.xloop.xtail_1s1", NMOS),
    Watched("cascode bias replica", "xreference.xloop.xreplica_1s1", NMOS),
    Watched("isense bias mirror output", "xreference.xloop.xbias_out_1s1", NMOS),
    Watched("amplifier pair, vgs1 side", "xreference.xamplifier.xinput_vgs1_1", NMOS),
    Watched("amplifier pair, top side", "xreference.xamplifier.xinput_top_1", NMOS),
    Watched("amplifier load output", "xmirrors.xisense.xload_out_1", PMOS),
    Watched("M3, divider source", "xmirrors.xsources.xm3_1", PMOS),
    Watched("M4, M1 source", "xmirrors.xsources.xm4_1", PMOS),
    Watched("M5, iref output", "xmirrors.xsources.xm5_1", PMOS),
    Watched("M3 cascode", "xmirrors.xcascodes.xm3c_1", PMOS),
    Watched("M4 cascode", "xmirrors.xcascodes.xm4c_1", PMOS),
    Watched("M5 cascode", "xmirrors.xcascodes.xm5c_1", PMOS),
    Watched("isense mirror input", "xmirrors.xisense.xinput_1", PMOS),
    Watched("isense mirror output", "xmirrors.xisense.xoutput_1", PMOS),
    Watched("isense bias copy", "xmirrors.xisense.xcopy_1", PMOS),
    Watched("isense input cascode", "xmirrors.xcascodes.xinputc_1", PMOS),
    Watched("isense output cascode", "xmirrors.xcascodes.xoutputc_1", PMOS),
    Watched("regulated cascode", "xsensing.xmn", NMOS),
    Watched("cascode gain stage", "xsensing.xmg1", NMOS),
    Watched("gain stage load", "xsensing.xmgl", PMOS),
    Watched("sensing base", "xsensing.xarray.xm1s1", NMOS),
    Watched("sensing segment t31", "xsensing.xarray.xm44s1", NMOS, code=31),
)


def ports_of(netlist, top=TOP):
    """Ports of the sensor's subcircuit, in the netlist's order, each of the sensor's pins once"""

    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"missing netlist {path}")
    found = [line.split()[2:] for line in logical_lines(path.read_text())
             if line.lower().startswith(".subckt") and line.split()[1] == top]
    if len(found) != 1:
        raise BenchError(f"{path} defines the subcircuit {top} {len(found)} times, expected once")
    ports = [port for port in found[0] if "=" not in port]
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"{top} has ports {ports}, expected {', '.join(PORTS)}")
    return ports


def check_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise BenchError(f"code {code!r} is outside 0 to {CODES - 1}")
    return code


def trim_levels(code, vdd):
    """Voltage of each trim pin at a code, least bit first"""

    check_code(code)
    return {f"trim{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(BITS)}


def pin_volts(high, vdd):
    """A pin held mid-range when high is None, at the readout's floor for 0 and at its ceiling for 1"""

    if high is None:
        return PIN_VOLTS
    if high not in (0, 1):
        raise BenchError(f"a pin is low (0) or high (1), not {high!r}")
    return vdd - PIN_HEADROOM if high else PIN_LOW


def circuit(header, netlist, vdd, code, pins=(None, None)):
    """Deck lines of the sensor fed from its pins: supply, en high, trim code, isense and iref held by sources"""

    ports = ports_of(netlist)
    levels = {"vdd": vdd, "vss": 0.0, "en": vdd, **trim_levels(code, vdd),
              "isense": pin_volts(pins[0], vdd), "iref": pin_volts(pins[1], vdd)}
    lines = [f"* {TOP} at {vdd:g} V, code {code}", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f"Xdut {' '.join(ports)} {TOP}"]
    lines += [f"V{port} {port} 0 {levels[port]:g}" for port in PORTS if port != "vss"]
    lines += ["Vvss vss 0 0", NODESET]
    return lines


def set_point(vdd, code, pins=(None, None)):
    """alter lines that move the sources to a supply, a code and the pins"""

    lines = [f"alter Vvdd dc = {vdd:g}", f"alter Ven dc = {vdd:g}"]
    lines += [f"alter V{port} dc = {level:g}" for port, level in trim_levels(code, vdd).items()]
    lines += [f"alter Visense dc = {pin_volts(pins[0], vdd):g}", f"alter Viref dc = {pin_volts(pins[1], vdd):g}"]
    return lines


def point_lines(tag):
    """Lines that print one operating point's currents, each name ending in the tag"""

    return [f"let isense_{tag} = i(Visense)", f"let iref_{tag} = i(Viref)", f"let idd_{tag} = -i(Vvdd)",
            f"let loop_{tag} = v(xdut.top) - v(xdut.vgs1)", f"print isense_{tag} iref_{tag} idd_{tag} loop_{tag}"]


POINT_FIGURES = ("isense", "iref", "idd", "loop")


def margin_name(index, tag):
    return f"margin_{index:02d}_{tag}"


def headroom_points():
    return [(temp, code) for temp in HEADROOM_TEMPS for code in HEADROOM_CODES]


def headroom_deck(header, netlist):
    """An op at LOW_VDD for each of HEADROOM_TEMPS and HEADROOM_CODES, with every watched device's margin"""

    lines = circuit(header, netlist, LOW_VDD, 0) + [".control", OP_METHOD]
    for temp, code in headroom_points():
        tag = f"t{temp:g}c{code}"
        lines += [f"option temp={temp:g}", *set_point(LOW_VDD, code), "op", *point_lines(tag)]
        for index, device in enumerate(WATCHED):
            if device.code is None or device.code == code:
                lines += [f"let {margin_name(index, tag)} = {device.expression()}", f"print {margin_name(index, tag)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def least_margin(margins):
    """(label, margin) of the least margin in V among label to margin; a tie goes to the first"""

    if not margins:
        raise BenchError("no margins to pick from")
    for label, value in margins.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"margin of {label} is {value!r}, not a finite voltage")
    label = min(margins, key=margins.get)
    return label, margins[label]


def check_point(values, tag):
    """Refuse an operating point with a current that is not positive, or whose loop is open"""

    for name in ("isense", "iref", "idd"):
        value = values[f"{name}_{tag}"]
        if value <= 0:
            raise BenchError(f"{name} is {value:g} A at {tag}, not a positive current; the sensor is off")
    loop = values[f"loop_{tag}"]
    if abs(loop) > LOOP_TOLERANCE:
        raise BenchError(f"the divider's top is {1000 * loop:+.1f} mV from VGS1 at {tag}: the operating point is no "
                         f"closed loop")


def measure_headroom(header, netlist, folder):
    """Figures of the op bench: the least margin in mV, the index of the device that sets it in WATCHED, and the
    least margin of each point"""

    print(f"{NAME}: op at {LOW_VDD:g} V, {' and '.join(f'{temp:g} C' for temp in HEADROOM_TEMPS)}, codes "
          f"{' and '.join(str(code) for code in HEADROOM_CODES)}, {len(WATCHED)} devices", flush=True)
    log = spice.run(headroom_deck(header, netlist), folder, "op")
    margins = {}
    for temp, code in headroom_points():
        tag = f"t{temp:g}c{code}"
        names = [f"{name}_{tag}" for name in POINT_FIGURES]
        indexes = [index for index, device in enumerate(WATCHED) if device.code is None or device.code == code]
        values = spice.read_values(log, names + [margin_name(index, tag) for index in indexes])
        check_point(values, tag)
        for index in indexes:
            margins[(WATCHED[index].label, temp, code)] = values[margin_name(index, tag)]
    (label, temp, code), least = least_margin(margins)
    index = next(index for index, device in enumerate(WATCHED) if device.label == label)
    print(f"{NAME}: least margin {1000 * least:.1f} mV, {label} at {temp:g} C, code {code}", flush=True)
    return {"headroom_mv": 1000 * least, "headroom_device": index, "headroom_temp_c": temp, "headroom_code": code}


def supply_deck(header, netlist, pins):
    """An op at LOW_VDD and at HIGH_VDD for each of SUPPLY_CODES, at the header's temperature"""

    lines = circuit(header, netlist, LOW_VDD, SUPPLY_CODES[0], pins) + [".control", OP_METHOD]
    for code in SUPPLY_CODES:
        for index, vdd in enumerate((LOW_VDD, HIGH_VDD)):
            lines += [*set_point(vdd, code, pins), "op", *point_lines(f"c{code}v{index}")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def supply_figures(values):
    """Largest ratio change in % from LOW_VDD to HIGH_VDD over the codes, as a magnitude and with its sign, and the
    largest supply current in uA"""

    changes = {}
    currents = []
    for code in SUPPLY_CODES:
        ratios = []
        for index in range(2):
            tag = f"c{code}v{index}"
            check_point(values, tag)
            ratios.append(values[f"isense_{tag}"] / values[f"iref_{tag}"])
            currents.append(values[f"idd_{tag}"])
        changes[code] = 100 * (ratios[1] / ratios[0] - 1)
    code = max(changes, key=lambda key: abs(changes[key]))
    return {"ratio_change_pct": abs(changes[code]), "ratio_change_signed_pct": changes[code],
            "ratio_change_code": code, "idd_ua": 1e6 * max(currents)}


def supply_pins():
    """Pins of the run from signoff's parameters: both mid-range when neither is set"""

    found = [os.environ.get(name) for name in SUPPLY_PARAMETERS]
    if all(value is None for value in found):
        return (None, None)
    if any(value is None for value in found):
        raise BenchError(f"set both or neither of {', '.join(SUPPLY_PARAMETERS)}")
    pins = []
    for name, value in zip(SUPPLY_PARAMETERS, found):
        try:
            number = float(value)
        except ValueError as error:
            raise BenchError(f"{name} = {value!r} is not 0 or 1") from error
        if number not in (0.0, 1.0):
            raise BenchError(f"{name} = {value!r} is not 0 or 1")
        pins.append(int(number))
    return tuple(pins)


def measure_supply(header, netlist, folder, pins):
    print(f"{NAME}: supply {LOW_VDD:g} to {HIGH_VDD:g} V, codes {', '.join(str(code) for code in SUPPLY_CODES)}, "
          f"isense at {pin_volts(pins[0], LOW_VDD):g} V and iref at {pin_volts(pins[1], LOW_VDD):g} V at "
          f"{LOW_VDD:g} V", flush=True)
    log = spice.run(supply_deck(header, netlist, pins), folder, "supply")
    names = [f"{name}_c{code}v{index}" for code in SUPPLY_CODES for index in range(2) for name in POINT_FIGURES]
    return supply_figures(spice.read_values(log, names))


def point_deck(header, netlist, vdd, temp, code=POINT_CODE):
    """Operating points at temp and POINT_STEP_K either side, with the loop's node voltages at temp"""

    lines = circuit(header, netlist, vdd, code) + [".control", OP_METHOD]
    for tag, kelvin in (("low", -POINT_STEP_K), ("mid", 0.0), ("high", POINT_STEP_K)):
        lines += [f"option temp={temp + kelvin:g}", "op", *point_lines(tag)]
        if tag == "mid":
            lines += ["let vgs1_mid = v(xdut.vgs1)", "let tap_mid = v(xdut.tap)", "print vgs1_mid tap_mid"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_figures(values):
    """Currents, ratio and node voltages at the centre temperature, and the TCC by central difference"""

    for tag in ("low", "mid", "high"):
        check_point(values, tag)
    ratios = {tag: values[f"isense_{tag}"] / values[f"iref_{tag}"] for tag in ("low", "mid", "high")}
    tcc = 100 * math.log(ratios["high"] / ratios["low"]) / (2 * POINT_STEP_K)
    return {"isense_na": 1e9 * values["isense_mid"], "iref_na": 1e9 * values["iref_mid"], "ratio": ratios["mid"],
            "vgs1_mv": 1000 * values["vgs1_mid"], "tap_mv": 1000 * values["tap_mid"],
            "idd_ua": 1e6 * values["idd_mid"], "tcc_pct_per_k": tcc}


def measure_point(header, netlist, folder, vdd, temp):
    print(f"{NAME}: operating point at {vdd:g} V, {temp:g} C and {POINT_STEP_K:g} K either side, code {POINT_CODE}",
          flush=True)
    log = spice.run(point_deck(header, netlist, vdd, temp), folder, "point")
    names = [f"{name}_{tag}" for tag in ("low", "mid", "high") for name in POINT_FIGURES] + ["vgs1_mid", "tap_mid"]
    return point_figures(spice.read_values(log, names))


def kick_deck(header, netlist, vdd, node, code=POINT_CODE):
    """A transient from the operating point with KICK_AMPS into node for KICK_SECONDS, the currents written out.
    It integrates by the trapezoidal rule, which adds no damping of its own to the ringing it looks for."""

    lines = circuit(header, netlist, vdd, code)
    lines += [f"Ikick 0 xdut.{node} pulse(0 {KICK_AMPS:g} {KICK_START:g} 1n 1n {KICK_SECONDS:g} 1)",
              ".control", OP_METHOD, "option method=trap", f"tran {KICK_STEP:g} {KICK_STOP:g} 0 {KICK_STEP:g}",
              "wrdata kick.txt i(Visense) i(Viref)", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_figures(times, ratios):
    """Settling time in us after the kick to within KICK_BAND of the final ratio, the peak deviation in %, and the
    number of excursions outside the band, a new one counted at each change of sign"""

    if len(times) != len(ratios) or len(times) < 10:
        raise BenchError(f"the kick's transient has {len(times)} points")
    for value in (*times, *ratios):
        if not math.isfinite(value):
            raise BenchError(f"the kick's transient holds {value!r}")
    if times[-1] < KICK_STOP * 0.999:
        raise BenchError(f"the kick's transient stopped at {times[-1]:g} s of {KICK_STOP:g} s")
    tail = [ratio for time, ratio in zip(times, ratios) if time >= KICK_STOP - KICK_FINAL]
    final = sum(tail) / len(tail)
    deviations = [(time, ratio / final - 1) for time, ratio in zip(times, ratios) if time >= KICK_START]
    peak = max(abs(deviation) for _, deviation in deviations)
    outside = [(time, deviation) for time, deviation in deviations if abs(deviation) > KICK_BAND]
    swings = 0
    sign = 0
    for _, deviation in outside:
        if math.copysign(1, deviation) != sign:
            swings += 1
            sign = math.copysign(1, deviation)
    settle = (outside[-1][0] - KICK_START) if outside else 0.0
    if outside and outside[-1][0] >= KICK_STOP - KICK_FINAL:
        raise BenchError(f"the ratio is still {100 * outside[-1][1]:+.2f} % off at the end of the transient")
    return {"settle_us": 1e6 * settle, "peak_pct": 100 * peak, "swings": swings}


def measure_kick(header, netlist, folder, vdd):
    figures = {}
    for node, name in KICK_NODES:
        print(f"{NAME}: kick of {1e9 * KICK_AMPS:g} nA for {1e9 * KICK_SECONDS:g} ns into {node} at {vdd:g} V, "
              f"code {POINT_CODE}", flush=True)
        run_folder = Path(folder) / name
        spice.run(kick_deck(header, netlist, vdd, node), run_folder, "kick")
        rows = spice.read_columns(run_folder / "kick.txt", 4)
        times = [row[0] for row in rows]
        ratios = []
        for row in rows:
            if row[3] <= 0:
                raise BenchError(f"Iref is {row[3]:g} A at {row[0]:g} s in the kick into {node}")
            ratios.append(row[1] / row[3])
        for key, value in kick_figures(times, ratios).items():
            figures[f"{name}_{key}"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("op", "supply", "point", "kick"))
    options = parser.parse_args(argv)

    def measure():
        header, netlist, folder = signoff_inputs()
        if options.bench == "op":
            return measure_headroom(header, netlist, folder)
        if options.bench == "kick":
            return measure_kick(header, netlist, folder, signoff_vdd(required=True))
        if options.bench == "point":
            return measure_point(header, netlist, folder, signoff_vdd(required=True), signoff_temp())
        return measure_supply(header, netlist, folder, supply_pins())

    return finish(f"{NAME} {options.bench}", measure)


if __name__ == "__main__":
    sys.exit(main())
