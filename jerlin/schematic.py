"""Schematic netlists of the primitives, written apart from their layouts"""

from pathlib import Path

from jerlin.layout.array import ArraySpec
from jerlin.layout.decoder import GROUND, SUPPLY, DecoderSpec
from jerlin.layout.divider import SUBSTRATE, DividerSpec
from jerlin.layout.draw import LayoutError
from jerlin.layout.group import GroupSpec
from jerlin.layout.mirror import MirrorSpec
from jerlin.layout.names import inner_net
from jerlin.layout.pair import PairSpec
from jerlin.layout.switched import DUMP, SwitchedSpec


def _um(value):
    return f"{value:g}u"


def device_line(name, drain, gate, source, body, unit, extra=""):
    """Kit MOS instances of one unit, total width over all fingers; a stack as one instance a device in series,
    from the drain through inner nets named after the unit"""

    nets = [drain, *(inner_net(name, index) for index in range(1, unit.stack)), source]
    tail = f" {extra}" if extra else ""
    suffixes = [""] if unit.stack == 1 else [f"S{index + 1}" for index in range(unit.stack)]
    return "\n".join(f"X{name}{suffix} {upper} {gate} {lower} {body} {unit.kind} "
                     f"w={_um(round(unit.width * unit.fingers, 6))} l={_um(unit.length)} ng={unit.fingers}{tail}"
                     for suffix, upper, lower in zip(suffixes, nets, nets[1:]))


def _subcircuit(spec, title, devices):
    """Subcircuit text: one line a unit as (name, drain, gate, source), then dummies tied to s"""

    lines = [f"* {spec.name}: {title} with {spec.dummies} dummies", f".subckt {spec.name} {' '.join(spec.ports)}"]
    for name, drain, gate, source in devices:
        lines.append(device_line(name, drain, gate, source, "b", spec.unit))
    for index in range(spec.dummies):
        lines.append(device_line(f"D{index + 1}", "s", "s", "s", "b", spec.unit))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def array_netlist(spec):
    """Unit-device array: one instance a unit on its segment's drain"""

    spec.check()
    units = [f"d_{name}" for name, count in spec.segments for _ in range(count)]
    devices = [(f"M{index + 1}", drain, "g", "s") for index, drain in enumerate(units)]
    title = f"{spec.rows} x {spec.columns} units of {spec.unit.name}"
    return _subcircuit(spec, title, devices)


def pair_netlist(spec):
    """Common-centroid pair: units of a, then units of b, on a common source"""

    spec.check()
    devices = [(f"MA{index + 1}", "da", "ga", "s") for index in range(spec.units)]
    devices += [(f"MB{index + 1}", "db", "gb", "s") for index in range(spec.units)]
    return _subcircuit(spec, f"pair of {spec.units} + {spec.units} units of {spec.unit.name}", devices)


def mirror_netlist(spec):
    """Ratioed mirror: input units diode-connected, output units, and the cascode units where asked"""

    spec.check()
    devices = []
    for side, count in (("in", spec.input_units), ("out", spec.output_units)):
        prefix = "MI" if side == "in" else "MO"
        for index in range(count):
            if spec.cascode:
                devices.append((f"{prefix}{index + 1}", f"mid_{side}", "in", "s"))
                devices.append((f"{prefix}C{index + 1}", side, "cas", f"mid_{side}"))
            else:
                devices.append((f"{prefix}{index + 1}", side, "in", "s"))
    title = f"{spec.input_units}:{spec.output_units} mirror of {spec.unit.name}"
    if spec.cascode:
        title += ", cascoded"
    return _subcircuit(spec, title, devices)


def switched_netlist(spec):
    """Switched array: each sense device on its segment's middle net, each switch part from there to d"""

    spec.check()
    lines = [f"* {spec.name}: switched array of {spec.unit.kind} behind {spec.switch_kind} switches",
             f".subckt {spec.name} {' '.join(spec.ports)}"]
    for instance, role, name, device in spec.instances():
        if role == "sense":
            nets = (spec.middle(name), "g", "s")
        elif role == "switch":
            nets = ("d", spec.gate(name), spec.middle(name))
        elif role == "dump":
            nets = (DUMP, spec.complement(name), spec.middle(name))
        else:
            nets = ("s", "s", "s")
        lines.append(device_line(instance, *nets, "b", device))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def group_netlist(spec):
    """Device group: one instance a unit of each member in member order, then the dummies on the dummy net"""

    spec.check()
    dummies = spec.dummies()
    lines = [f"* {spec.name}: group of {len(spec.members)} members, {spec.units} units of {spec.unit.name} on "
             f"{spec.rows} x {spec.columns}, with {len(dummies)} dummies",
             f".subckt {spec.name} {' '.join(spec.ports)}"]
    nets = [member.nets for member in spec.members for _ in range(member.units)]
    nets += [(spec.dummy,) * 3] * len(dummies)
    for (instance, device), (drain, gate, source) in zip(spec.instances(), nets):
        lines.append(device_line(instance, drain, gate, source, "b", device))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def resistor_line(name, plus, minus, body, unit):
    """One kit rppd instance"""

    return f"X{name} {plus} {minus} {body} rppd w={_um(unit.width)} l={_um(unit.length)}"


def divider_netlist(spec):
    """rppd divider: one instance a bar from the bottom up, then the two dummies tied to the substrate"""

    spec.check()
    lines = [f"* {spec.name}: rppd divider of {spec.units} bars of {spec.unit.name} with 2 dummies",
             f".subckt {spec.name} {' '.join(spec.ports)}"]
    for count in range(1, spec.units + 1):
        lines.append(resistor_line(f"R{count}", spec.node(count), spec.node(count - 1), SUBSTRATE, spec.unit))
    for index in range(2):
        lines.append(resistor_line(f"D{index + 1}", SUBSTRATE, SUBSTRATE, SUBSTRATE, spec.unit))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# Transistors of each gate as (kind, drain, gate, source): n for the NMOS, p for the PMOS, n1, n2, p1 and p2
# inner nets. Series devices run from the output towards the rail in the order listed.
GATE_NETWORKS = {
    "inv": (("n", "out", "a", "vss"), ("p", "out", "a", "vdd")),
    "nand2": (("n", "out", "a", "n1"), ("n", "n1", "b", "vss"), ("p", "out", "a", "vdd"), ("p", "out", "b", "vdd")),
    "nor2": (("n", "out", "a", "vss"), ("n", "out", "b", "vss"), ("p", "out", "a", "p1"), ("p", "p1", "b", "vdd")),
    "nand3": (("n", "out", "a", "n1"), ("n", "n1", "b", "n2"), ("n", "n2", "c", "vss"),
              ("p", "out", "a", "vdd"), ("p", "out", "b", "vdd"), ("p", "out", "c", "vdd")),
    "nor3": (("n", "out", "a", "vss"), ("n", "out", "b", "vss"), ("n", "out", "c", "vss"),
             ("p", "out", "a", "p1"), ("p", "p1", "b", "p2"), ("p", "p2", "c", "vdd")),
    "aoi21": (("n", "out", "a", "n1"), ("n", "n1", "b", "vss"), ("n", "out", "c", "vss"),
              ("p", "out", "c", "p1"), ("p", "p1", "a", "vdd"), ("p", "p1", "b", "vdd")),
    "oai21": (("n", "out", "c", "n1"), ("n", "n1", "a", "vss"), ("n", "n1", "b", "vss"),
              ("p", "out", "a", "p1"), ("p", "p1", "b", "vdd"), ("p", "out", "c", "vdd")),
}


def decoder_netlist(spec):
    """Thermometer decoder: each gate's transistors, NMOS bodies on vss and PMOS bodies on vdd"""

    spec.check()
    lines = [f"* {spec.name}: {spec.bits}-to-{2 ** spec.bits - 1} thermometer decoder of {len(spec.gates())} gates, "
             f"{spec.transistors()} transistors", f".subckt {spec.name} {' '.join(spec.ports)}"]
    count = 0
    for gate in spec.gates():
        nets = {"out": gate.output, "vdd": SUPPLY, "vss": GROUND, **dict(zip("abc", gate.inputs))}
        for kind, drain, gate_pin, source in GATE_NETWORKS[gate.kind]:
            count += 1
            device, body = (spec.unit, GROUND) if kind == "n" else (spec.pull_up, SUPPLY)
            drain, gate_net, source = (nets.get(net, f"{gate.output}_{net}") for net in (drain, gate_pin, source))
            lines.append(device_line(f"M{count}", drain, gate_net, source, body, device))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def netlist(spec):
    """Netlist of any primitive spec"""

    writers = {ArraySpec: array_netlist, PairSpec: pair_netlist, MirrorSpec: mirror_netlist,
               SwitchedSpec: switched_netlist, DividerSpec: divider_netlist, DecoderSpec: decoder_netlist,
               GroupSpec: group_netlist}
    writer = writers.get(type(spec))
    if writer is None:
        raise LayoutError(f"no schematic for {spec!r}")
    return writer(spec)


def write_netlist(spec, path):
    """Write the netlist, checking the spec before any folder is made"""

    text = netlist(spec)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
