"""Reference cells of the primitive library"""

from jerlin.array import ArraySpec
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

REFERENCE = {spec.name: spec for spec in (SENSE_ARRAY, NMOS_SMALL, PMOS_SMALL)}
