"""Reference cells of the primitive library"""

import functools

from jerlin import devices, kit
from jerlin.array import ArraySpec, longest_length
from jerlin.devices import DeviceSpec

# Sensing array of the plan: base of 33 units and binary trim segments of 1 to 16 units
SENSE_UNIT = DeviceSpec("sg13_lv_nmos", width=2.4, length=24.0)
SENSE_ARRAY = ArraySpec(
    name="sense_array", unit=SENSE_UNIT, rows=16, columns=4,
    segments=(("base", 33), ("t0", 1), ("t1", 2), ("t2", 4), ("t3", 8), ("t4", 16)))

NMOS_SMALL = ArraySpec(
    name="nmos_array_small", unit=DeviceSpec("sg13_lv_nmos", width=1.0, length=5.0, fingers=2),
    rows=2, columns=2, segments=(("ref", 1), ("out", 3)))

PMOS_SMALL = ArraySpec(
    name="pmos_array_small", unit=DeviceSpec("sg13_lv_pmos", width=1.0, length=2.0, fingers=2),
    rows=2, columns=2, segments=(("ref", 2), ("out", 2)))


def sweep():
    """Arrays at the edges of the generator's range, for DRC and LVS in isolation"""

    width = kit.rule(devices.WIDTH_RULE)
    length = kit.rule(devices.LENGTH_RULE)
    narrow = round(devices.NARROW_WIDTH - devices.MAGIC_GRID, 3)
    cells = []
    for kind, short in (("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos")):
        cells += [
            ArraySpec(f"{short}_sweep_least", DeviceSpec(kind, width, length), 2, 2, (("a", 1), ("e", 3))),
            ArraySpec(f"{short}_sweep_fingers", DeviceSpec(kind, width, length, 4), 2, 3, (("a", 2), ("e", 4))),
            ArraySpec(f"{short}_sweep_single", DeviceSpec(kind, narrow, devices.NARROW_LONGEST), 1, 1, (("a", 1),)),
            ArraySpec(f"{short}_sweep_row", DeviceSpec(kind, devices.NARROW_WIDTH, round(devices.NARROW_LONGEST
                      + devices.MAGIC_GRID, 3)), 1, 4, (("a", 1), ("e", 3))),
            ArraySpec(f"{short}_sweep_column", DeviceSpec(kind, 1.0, 1.0, 2), 4, 1, (("a", 1), ("e", 1), ("f", 2))),
            ArraySpec(f"{short}_sweep_wide", DeviceSpec(kind, 5.0, 0.5, 3), 2, 2, (("a", 4),)),
            ArraySpec(f"{short}_sweep_tall", DeviceSpec(kind, 20.0, 0.5), 1, 2, (("a", 1), ("e", 1))),
        ]

        # Longest units that the latch-up rule allows, at one and four fingers
        for fingers, suffix in ((1, ""), (4, "_fingers")):
            longest = longest_length(DeviceSpec(kind, devices.NARROW_WIDTH, 1.0, fingers))
            unit = DeviceSpec(kind, devices.NARROW_WIDTH, longest, fingers)
            cells.append(ArraySpec(f"{short}_sweep_longest{suffix}", unit, 1, 1, (("a", 1),)))
    return cells


@functools.cache
def reference():
    """Every reference cell by name; the sweep reads the kit's rule table"""

    return {spec.name: spec for spec in (SENSE_ARRAY, NMOS_SMALL, PMOS_SMALL, *sweep())}
