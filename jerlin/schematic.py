"""Schematic netlists of the primitives, written apart from their layouts"""

from pathlib import Path


def _um(value):
    return f"{value:g}u"


def device_line(name, drain, gate, source, body, unit):
    """One kit MOS instance, total width over all fingers"""

    return (f"X{name} {drain} {gate} {source} {body} {unit.kind} "
            f"w={_um(round(unit.width * unit.fingers, 6))} l={_um(unit.length)} ng={unit.fingers}")


def array_netlist(spec):
    """Subcircuit of a unit-device array: one instance a unit, dummies tied to the source"""

    spec.check()
    lines = [f"* {spec.name}: {spec.rows} x {spec.columns} units of {spec.unit.name} "
             f"with {spec.dummies} dummies",
             f".subckt {spec.name} {' '.join(spec.ports)}"]
    count = 0
    for name, units in spec.segments:
        for _ in range(units):
            count += 1
            lines.append(device_line(f"M{count}", f"d_{name}", "g", "s", "b", spec.unit))
    for index in range(spec.dummies):
        lines.append(device_line(f"D{index + 1}", "s", "s", "s", "b", spec.unit))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_netlist(spec, path):
    """Write the netlist, checking the spec before any folder is made"""

    text = array_netlist(spec)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
