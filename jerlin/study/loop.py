"""Reference loop deck: M1 strings, follower, rppd divider, PMOS mirrors, sense array and output mirrors"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from jerlin import cells, kit
from jerlin.benches import resistor, spice
from jerlin.benches.spice import SpiceError
from jerlin.devices import DeviceSpec
from jerlin.layout.divider import DividerSpec
from jerlin.layout.mirror import MirrorSpec
from jerlin.layout.switched import BASE, SwitchedSpec
from jerlin.schematic import device_line, netlist

CODES = 32
VDD = 1.2
PIN_VOLTS = 0.5
DRAIN_VOLTS = 0.25
SWITCH_GATE_VOLTS = 1.2

# The readout may hold each pin from 0.4 V to vdd - 0.45 V
PIN_LOW = 0.4
PIN_HEADROOM = 0.45
PINS = ("mid", "low", "high")
TEMPERATURE = 27.0
STEP_KELVIN = 1.0

# Cascode gates below the mirror's input, as the mirror bench biases them; part two replaces these
# ideal biases with devices
PMOS_CASCODE_OFFSET = 0.25

# A run whose reference current falls below this share of VGS1/R has settled at the zero-current state
LEAST_START_SHARE = 0.5

GROUPS = ("m1", "divider", "array", "loop", "mirrors")

# Cascode biases: ideal sources (part one); a PMOS diode fed by a replica M1 string for every PMOS cascode
# (devices); or an NMOS source follower from each mirror's input, so each cascode gate follows its own
# mirror (followers)
BIASES = ("ideal", "devices", "followers")
MODELS = Path("libs.tech/ngspice/models")

# The narrow-width threshold term of sg13_lv_nmos at each corner, as the kit's corner library sets it
NARROW_PARAMETER = "sg13g2_lv_nmos_dphibw"


class LoopError(RuntimeError):
    """A loop deck that failed, started at zero current, or printed what the study can't read"""


@dataclass(frozen=True)
class Scheme:
    """One reference scheme: M1 as parallel strings of series devices, the divider and its tap, the other parts"""

    name: str
    m1: DeviceSpec
    strings: int
    divider: DividerSpec = cells.DIVIDER_REFERENCE
    tap: str = "tap"
    follower: DeviceSpec = DeviceSpec("sg13_lv_nmos", 10.0, 1.0, fingers=6)
    mirror: MirrorSpec = cells.MIRROR_OUTPUT
    array: SwitchedSpec = cells.SWITCHED_THERMOMETER
    cascode: DeviceSpec = DeviceSpec("sg13_lv_nmos", 10.0, 5.0)
    bias: str = "ideal"
    bias_diode: DeviceSpec = DeviceSpec("sg13_lv_pmos", 1.0, 7.7, stack=3)
    gain: DeviceSpec = DeviceSpec("sg13_lv_nmos", 0.3, 10.0, stack=2)
    gain_load: DeviceSpec = DeviceSpec("sg13_lv_pmos", 0.75, 5.0)
    compensation: DeviceSpec = None
    shifter: DeviceSpec = DeviceSpec("sg13_lv_nmos", 2.0, 2.0)
    switch_gate: object = SWITCH_GATE_VOLTS

    def check(self):
        if not isinstance(self.strings, int) or isinstance(self.strings, bool) or self.strings < 1:
            raise LoopError(f"{self.name}: strings must be a whole number of 1 or more, not {self.strings!r}")
        if self.bias not in BIASES:
            raise LoopError(f"{self.name}: bias {self.bias!r} is none of {', '.join(BIASES)}")
        for part in (self.m1, self.follower, self.cascode, self.bias_diode, self.gain, self.gain_load, self.shifter):
            part.check()
        if self.compensation is not None:
            self.compensation.check()
        if self.switch_gate != "vdd" and not (isinstance(self.switch_gate, (int, float)) and 0 < self.switch_gate):
            raise LoopError(f"{self.name}: switch gates at {self.switch_gate!r}, neither vdd nor a positive level")
        for spec in (self.divider, self.mirror, self.array):
            spec.check()
        if self.tap not in dict(self.divider.taps):
            raise LoopError(f"{self.name}: the divider {self.divider.name} has no tap {self.tap!r}")
        if not self.mirror.cascode or not self.mirror.unit.well or self.mirror.input_units != self.mirror.output_units:
            raise LoopError(f"{self.name}: the output mirror must be a cascoded PMOS 1:1 mirror")
        return self

    @property
    def k(self):
        return self.divider.ratios[self.tap]

    @property
    def m1_squares(self):
        return self.strings * self.m1.squares

    def sense_squares(self, code):
        """Squares of the sense devices on at a code of the thermometer"""

        names = [BASE] + [name for name in self.array.names if name != BASE][:code]
        return sum(self.array.segment_squares(name) for name in names)


@dataclass(frozen=True)
class Corner:
    """A process and rppd corner, optionally with the narrow-width term of NMOS set apart"""

    name: str
    process: str
    res: str = "typ"
    narrow: str = None

    def header(self, kit_name=kit.KIT, mismatch=False, seed=None):
        """Model header lines: MOS, thick-oxide MOS and rppd corners, the narrow-width term, the seed"""

        models = kit.kit_root(kit_name) / MODELS
        suffix = "_mismatch" if mismatch else ""
        lines = [f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}{suffix}",
                 f".lib {models / 'cornerMOShv.lib'} mos_{self.process}{suffix}",
                 f".lib {models / 'cornerRES.lib'} res_{self.res}{suffix}"]
        if self.narrow is not None:
            lines.append(f".param {NARROW_PARAMETER} = {narrow_value(self.narrow, kit_name):g}")
        if seed is not None:
            lines.append(f".option seed={seed}")
        return lines


def narrow_value(process, kit_name=kit.KIT):
    """The narrow-width term that the kit's corner library gives one process corner"""

    path = kit.kit_root(kit_name) / MODELS / "cornerMOSlv.lib"
    try:
        return kit.corner_parameter(path, f"mos_{process}", NARROW_PARAMETER)
    except kit.KitError as error:
        raise LoopError(str(error)) from error


CROSSINGS = tuple(Corner(f"{process}_r{res}" if res != "typ" else process, process, res)
                  for process in ("tt", "ss", "ff", "sf", "fs") for res in ("typ", "bcs", "wcs"))

# At ss and ff the term typical, or at the other extreme's value
CROSS_CORNERS = (Corner("ss_wtyp", "ss", narrow="tt"), Corner("ss_wopp", "ss", narrow="ff"),
                 Corner("ff_wtyp", "ff", narrow="tt"), Corner("ff_wopp", "ff", narrow="ss"))


def with_mismatch(text, on):
    """A netlist whose kit instances have their mismatch off, unless on"""

    if on:
        return text
    return "\n".join(f"{line} mm_ok=0" if line.startswith("X") else line for line in text.splitlines()) + "\n"


def gate_volts(scheme, vdd):
    """Level of a switch gate that is on: vdd itself, or a level that does not follow it"""

    return vdd if scheme.switch_gate == "vdd" else scheme.switch_gate


def pin_volts(pin, vdd):
    """A pin held in the middle (0.5 V), at the readout's floor, or at its ceiling below vdd"""

    if pin not in PINS:
        raise LoopError(f"pin {pin!r} is none of {', '.join(PINS)}")
    return {"mid": PIN_VOLTS, "low": PIN_LOW, "high": vdd - PIN_HEADROOM}[pin]


def code_levels(scheme, code, vdd=VDD):
    """Switch gate of each trim port at a code, the first code segments on; a steered array's complements the
    other way"""

    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise LoopError(f"code {code!r} is outside 0 to {CODES - 1}")
    high = gate_volts(scheme, vdd)
    array = scheme.array
    levels = {port: high if index < code else 0.0 for index, port in enumerate(array.trims)}
    if array.steering:
        levels.update({array.complement(port): 0.0 if index < code else high
                       for index, port in enumerate(array.trims)})
    return levels


def circuit_lines(scheme, corner, mismatch=(), seed=None, vdd=VDD, code=0, kit_name=kit.KIT, pins=("mid", "mid")):
    """The loop's circuit at a corner, vdd and code, with the named groups' mismatch on and the isense and iref
    pins where pins says"""

    on = set(mismatch)
    unknown = on - set(GROUPS)
    if unknown:
        raise LoopError(f"unknown mismatch groups {sorted(unknown)}: known are {', '.join(GROUPS)}")
    lines = [f"* reference loop {scheme.name} at {corner.name}", *corner.header(kit_name, bool(on), seed)]

    # Cells from their schematics, each group's mismatch on or off
    lines.append(with_mismatch(netlist(scheme.divider), "divider" in on))
    lines.append(with_mismatch(netlist(scheme.array), "array" in on))
    lines.append(with_mismatch(netlist(scheme.mirror), "mirrors" in on))

    def devices(text, group):
        return with_mismatch(text, group in on).rstrip("\n")

    # M1 strings from the loop's drain node to ground, gates on VGS1
    for index in range(scheme.strings):
        lines.append(devices(device_line(f"m1_{index + 1}", "nd", "vgs1", "0", "0", scheme.m1), "m1"))

    # Follower M2 into the iref mirror's diode, the divider on its source
    lines.append(devices(device_line("m2", "pg", "nd", "vgs1", "0", scheme.follower), "loop"))
    taps = [name if name == scheme.tap else f"unused_{name}" for name, _ in scheme.divider.taps]
    lines.append(f"Xdiv vgs1 {' '.join(taps)} 0 0 {scheme.divider.name}")

    # iref mirror: its input is M3, the loop's PMOS diode; M4 and its cascode copy it into M1
    unit = scheme.mirror.unit
    lines.append(f"Xiref pg iref casp vdd vdd 0 {scheme.mirror.name}")
    for index in range(scheme.mirror.input_units):
        lines.append(devices(device_line(f"m4_{index + 1}", "m4m", "pg", "vdd", "vdd", unit), "loop"))
        lines.append(devices(device_line(f"m4c_{index + 1}", "nd", "casp", "m4m", "vdd", unit), "loop"))

    # Sense array on the tap, its drain held near DRAIN_VOLTS by an NMOS cascode, then the isense mirror
    nodes = {"g": scheme.tap, "s": "0", "b": "0"}
    lines.append(f"Xsense {' '.join(nodes.get(port, port) for port in scheme.array.ports)} {scheme.array.name}")
    lines.append(devices(device_line("mcn", "sin", "casn", "d", "0", scheme.cascode), "loop"))
    if scheme.bias == "ideal":
        lines += [f"Bcasp casp 0 V = v(pg) - {PMOS_CASCODE_OFFSET}", "Ecasn casn 0 vref d 1000",
                  f"Vref vref 0 {DRAIN_VOLTS}", f"Xisense sin isense casps vdd vdd 0 {scheme.mirror.name}",
                  f"Bcasps casps 0 V = v(sin) - {PMOS_CASCODE_OFFSET}"]
    elif scheme.bias == "devices":
        # PMOS cascode gates from a diode fed by a replica M1 string
        lines.append(devices(device_line("mr", "casp", "vgs1", "0", "0", scheme.m1), "loop"))
        lines.append(devices(device_line("mbp", "casp", "casp", "vdd", "vdd", scheme.bias_diode), "loop"))
        lines.append(f"Xisense sin isense casp vdd vdd 0 {scheme.mirror.name}")
    else:
        # Each mirror's cascode gate an NMOS follower's VGS below its input, the follower fed by a replica M1 string
        for index, (node, gate) in enumerate((("casp", "pg"), ("casps", "sin")), 1):
            lines.append(devices(device_line(f"mr{index}", node, "vgs1", "0", "0", scheme.m1), "loop"))
            lines.append(devices(device_line(f"mf{index}", "vdd", gate, node, "0", scheme.shifter), "loop"))
        lines.append(f"Xisense sin isense casps vdd vdd 0 {scheme.mirror.name}")
    if scheme.bias != "ideal":
        # A gain stage on d regulates the NMOS cascode, loaded by a PMOS copy of M3
        lines.append(devices(device_line("mg", "casn", "d", "0", "0", scheme.gain), "loop"))
        lines.append(devices(device_line("mgl", "casn", "pg", "vdd", "vdd", scheme.gain_load), "loop"))
    if scheme.array.steering:
        # A copy of the NMOS cascode holds the dump node with d and takes the steered current to vdd
        lines.append(devices(device_line("mcd", "vdd", "casn", "dump", "0", scheme.cascode), "loop"))
    if scheme.compensation is not None:
        lines.append(devices(device_line("mcc", "0", "nd", "0", "0", scheme.compensation), "loop"))
    lines += [f"Vdd vdd 0 {vdd:g}", f"Visense isense 0 {pin_volts(pins[0], vdd):g}",
              f"Viref iref 0 {pin_volts(pins[1], vdd):g}", f"Ven en 0 {gate_volts(scheme, vdd):g}"]
    lines += [f"V{port} {port} 0 {level:g}" for port, level in code_levels(scheme, code, vdd).items()]
    lines.append(f".nodeset v(vgs1)=0.45 v(nd)=0.75 v(pg)={vdd - 0.5:g} v({scheme.tap})={0.45 * scheme.k:.4f}")
    return lines


def loop_deck(scheme, corner, temps=(TEMPERATURE,), codes=tuple(range(CODES)), mismatch=(), seed=None,
              kit_name=kit.KIT, hold=None):
    """Deck of the whole loop: one op a code at the first temperature, then code hold (by default the first
    code) at each other temperature.

    mismatch names the groups whose devices keep their mismatch; with any, the corner's mismatch models load."""

    lines = circuit_lines(scheme, corner, mismatch, seed, VDD, codes[0], kit_name)
    lines.append(f".temp {temps[0]:g}")

    # Step the codes at the first temperature, then the held code at the others
    lines.append(".control")
    current = code_levels(scheme, codes[0])
    for code in codes:
        wanted = code_levels(scheme, code)
        lines += [f"alter V{port} dc = {level:g}" for port, level in wanted.items() if current[port] != level]
        current = wanted
        lines += ["op", *point_lines(f"c{code:02d}")]
    held = code_levels(scheme, codes[0] if hold is None else hold)
    lines += [f"alter V{port} dc = {level:g}" for port, level in held.items() if current[port] != level]
    for index, temp in enumerate(temps[1:], 1):
        lines += [f"option temp={temp:g}", "op", *point_lines(f"t{index}")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_lines(tag):
    """Lines that print one operating point's figures, each name ending in the tag"""

    return [f"let isense_{tag} = i(Visense)", f"let iref_{tag} = i(Viref)", f"let vgs1_{tag} = v(vgs1)",
            f"let vd_{tag} = v(d)", f"let ratio_{tag} = isense_{tag} / iref_{tag}",
            f"print isense_{tag} iref_{tag} vgs1_{tag} vd_{tag} ratio_{tag}"]


FIGURES = ("isense", "iref", "vgs1", "vd", "ratio")


@dataclass
class LoopRun:
    """Figures of one loop deck: each operating point's currents in A, voltages in V and ratio"""

    scheme: str
    corner: str
    codes: dict = field(default_factory=dict)
    temps: dict = field(default_factory=dict)


def parse(log, scheme, corner, codes, temps, deck):
    """Figures of one run; a missing or garbled value, or a zero-current start, names the deck"""

    names = [f"{figure}_c{code:02d}" for code in codes for figure in FIGURES]
    names += [f"{figure}_t{index}" for index in range(1, len(temps)) for figure in FIGURES]
    try:
        values = spice.read_values(log, names)
    except SpiceError as error:
        raise LoopError(f"{deck}: {error}") from error
    run = LoopRun(scheme.name, corner.name)
    for code in codes:
        run.codes[code] = {figure: values[f"{figure}_c{code:02d}"] for figure in FIGURES}
    for index, temp in enumerate(temps[1:], 1):
        run.temps[temp] = {figure: values[f"{figure}_t{index}"] for figure in FIGURES}
    resistance = scheme.divider.units * reference_bar(scheme)
    for point in [*run.codes.values(), *run.temps.values()]:
        if point["iref"] <= 0 or point["isense"] <= 0:
            raise LoopError(f"{deck}: a pin current is not positive ({point['iref']:g} A, {point['isense']:g} A)")
        if point["iref"] < LEAST_START_SHARE * point["vgs1"] / resistance:
            raise LoopError(f"{deck}: the loop settled at {point['iref']:g} A, below half of VGS1/R; "
                            f"the .nodeset did not start it")
    return run


def reference_bar(scheme):
    """A bar's resistance at typical rppd, for the start check only"""

    return resistor.bar_resistance(scheme.divider.unit)


def run_loop(scheme, corner, folder, temps=(TEMPERATURE,), codes=tuple(range(CODES)), mismatch=(), seed=None,
             kit_name=kit.KIT, hold=None):
    """Run one loop deck in folder and return its LoopRun"""

    name = f"{scheme.name}_{corner.name}" + (f"_seed{seed}" if seed is not None else "")
    deck = loop_deck(scheme, corner, temps, codes, mismatch, seed, kit_name, hold)
    try:
        log = spice.run(deck, folder, name, kit_name)
    except SpiceError as error:
        raise LoopError(f"{name}: {error}") from error
    return parse(log, scheme, corner, codes, temps, Path(folder) / f"{name}.sp")


def tcc_pct_per_k(low, middle, high, step=STEP_KELVIN):
    """Central difference of ln(ratio) over +-step K, in %/K"""

    for label, value in (("low", low), ("middle", middle), ("high", high)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LoopError(f"ratio {label} = {value!r} is not a positive number")
    return 100 * (math.log(high) - math.log(low)) / (2 * step)
