"""Names that the generators make themselves"""

from jerlin import devices
from jerlin.layout.draw import LayoutError

KIT_DEVICES = (*devices.KINDS, devices.RESISTOR_KIND)


def inner_net(instance, index):
    """Net below device index of a stack, counting from the drain, named after the stack's instance"""

    return f"x_{instance.lower()}_{index}"


def stack_nets(instances):
    """Inner net of every stack among (instance, device) pairs, with what it is"""

    return {inner_net(instance, index): f"an inner net of stack {instance}"
            for instance, device in instances for index in range(1, device.stack)}


def check_clashes(cell, ports, nets, cells):
    """Refuse a cell name that a made cell or a kit device of the netlist takes, and a port that a made net takes.

    nets and cells map each name that the generator makes, and that a port or the cell could take, to what it is."""

    taken = {name: f"the kit's device {name} in the netlist" for name in KIT_DEVICES}
    taken.update(cells)
    if cell in taken:
        raise LayoutError(f"cell name {cell} clashes with {taken[cell]}")
    for port in ports:
        if port in nets:
            raise LayoutError(f"{cell}: port {port} clashes with {nets[port]}, which the generator names itself")
