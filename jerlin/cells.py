"""Reference cells of the primitive library"""

import functools

from jerlin import devices, kit
from jerlin.devices import DeviceSpec, ResistorSpec
from jerlin.layout.array import ArraySpec
from jerlin.layout.decoder import DecoderSpec
from jerlin.layout.divider import DividerSpec
from jerlin.layout.grid import longest_length
from jerlin.layout.group import GroupSpec, Member
from jerlin.layout.mirror import MirrorSpec
from jerlin.layout.pair import PairSpec
from jerlin.layout.switched import SwitchedSpec, base_widths, geometric_widths

# Sensing array of the plan: base of 33 units and binary trim segments of 1 to 16 units. Each unit is the plan's
# 2.4/24 um drawn as three 2.4/8 um devices in series, inside the model's valid range.
SENSE_UNIT = DeviceSpec("sg13_lv_nmos", width=2.4, length=8.0, stack=3)
SENSE_ARRAY = ArraySpec(
    name="sense_array", unit=SENSE_UNIT, rows=16, columns=4,
    segments=(("base", 33), ("t0", 1), ("t1", 2), ("t2", 4), ("t3", 8), ("t4", 16)))

NMOS_SMALL = ArraySpec(
    name="nmos_array_small", unit=DeviceSpec("sg13_lv_nmos", width=1.0, length=5.0, fingers=2),
    rows=2, columns=2, segments=(("ref", 1), ("out", 3)))

PMOS_SMALL = ArraySpec(
    name="pmos_array_small", unit=DeviceSpec("sg13_lv_pmos", width=1.0, length=2.0, fingers=2),
    rows=2, columns=2, segments=(("ref", 2), ("out", 2)))

# Reference device M1 of the loop in narrow 0.3/19 um units, each two 0.3/9.5 um devices in series: six a side,
# the least count that met the offset row on 200 fresh seeds (four a side met it on seeds 1 to 40 only), and
# eight a side
REFERENCE_UNIT = DeviceSpec("sg13_lv_nmos", width=0.3, length=9.5, stack=2)
PAIR_REFERENCE = PairSpec("pair_reference", REFERENCE_UNIT, units=6, rows=2)
PAIR_LARGE = PairSpec("pair_large", REFERENCE_UNIT, units=8, rows=4)

# Cascoded PMOS output mirror, 1:1, and a cascoded NMOS 1:4 mirror of 1/20 um units, two 1/10 um in series
MIRROR_OUTPUT = MirrorSpec("mirror_output", DeviceSpec("sg13_lv_pmos", width=4.0, length=5.0),
                           input_units=4, output_units=4, rows=2, cascode=True)
MIRROR_NMOS = MirrorSpec("mirror_nmos", DeviceSpec("sg13_lv_nmos", width=1.0, length=10.0, stack=2),
                         input_units=2, output_units=8, rows=2, cascode=True)

# Binary switched array: 33 base units and 1 to 16 units of 1.9/19 um, each two 1.9/9.5 um in series, one
# thick-oxide switch column. The switches are two 7.5 um devices in series, the shortest at which t0's switch
# reaches the thick-oxide model's least W of 0.3 um.
SWITCHED_BINARY = SwitchedSpec(
    "switched_binary", DeviceSpec("sg13_lv_nmos", width=1.9, length=9.5, stack=2),
    segments=(("base", 33), ("t0", 1), ("t1", 2), ("t2", 4), ("t3", 8), ("t4", 16)),
    rows=16, pattern="aaaas", switch_kind="sg13_hv_nmos", switch_length=7.5, switch_stack=2)

# Current per square (nA) against width (um) of sg13_lv_nmos as two 7.5 um devices in series, tt, 27 C,
# VDS = 0.25 V, at the gate where a 1 um stack carries 22.5 nA per square. Made by
#   python3 -m jerlin.benches.width_density --length 7.5 --stack 2 --widths 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6 2.8 3.0
# In weak inversion a wide device carries more per square than a narrow one, 28.8 against 22.5 nA here,
# so widths in a plain geometric series would give steps from 2.3 to 3.2 %.
THERMOMETER_DENSITY = ((1.0, 22.5003), (1.2, 22.7385), (1.4, 23.1616), (1.6, 23.6987), (1.8, 24.3118),
                       (2.0, 24.9783), (2.2, 25.6843), (2.4, 26.4203), (2.6, 27.1798), (2.8, 27.9582),
                       (3.0, 28.7519))

# Thermometer switched array: a base in 13 devices and 31 segments whose currents step by 3.0 % at tt, each sense
# device two of L = 7.5 um in series for the plan's 15 um, about 0.1 uA at code 15. The first segment's switch
# sets the switch length: two 8.9 um devices in series bring it to the thick-oxide model's least W of 0.3 um.
THERMOMETER_FIRST = 1.27
THERMOMETER_WIDTHS = geometric_widths(THERMOMETER_FIRST, 0.03, 31, THERMOMETER_DENSITY)
SWITCHED_THERMOMETER = SwitchedSpec(
    "switched_thermometer", DeviceSpec("sg13_lv_nmos", width=1.0, length=7.5, stack=2),
    segments=(("base", base_widths(THERMOMETER_FIRST, 0.03, 13, THERMOMETER_DENSITY)),
              *((f"t{index + 1}", (width,)) for index, width in enumerate(THERMOMETER_WIDTHS))),
    rows=22, pattern="saas", switch_kind="sg13_hv_nmos", switch_length=8.9, switch_stack=2, thermometer=True)


# Current per square (nA) against width (um) of sg13_lv_nmos as three 6.25 um devices in series, tt, 27 C,
# VDS = 0.25 V, at the gate where a 1 um stack carries the loop's 40.7 nA per square. Made by
#   python3 -m jerlin.benches.width_density --length 6.25 --stack 3 --density 40.7 --corner tt
#       --widths 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6 2.8
SENSING_DENSITY = ((0.8, 40.9100), (1.0, 40.7009), (1.2, 41.1015), (1.4, 41.8395), (1.6, 42.7848), (1.8, 43.8676), (2.0, 45.0466),
                   (2.2, 46.2961), (2.4, 47.5988), (2.6, 48.9427), (2.8, 50.3195))

# Sensing cell of the trim study: the thermometer scaled to W x 0.8 and L / 0.75 (three 6.7 um devices in series),
# about 0.1 uA at code 15 at the loop's density, steps of 3.1 %. Each segment sits behind a thick-oxide series
# switch of twice its W/L, gate at vdd; the trim study chose this of three ways. The first segment's switch sets
# the switch length: 3.1 um brings it to the thick-oxide model's least W of 0.3 um.
SENSING_FIRST = 1.0
SENSING_STEP = 0.031
SENSING_UNIT = DeviceSpec("sg13_lv_nmos", width=1.0, length=6.7, stack=3)
SENSING_SEGMENTS = (("base", base_widths(SENSING_FIRST, SENSING_STEP, 13, SENSING_DENSITY)),
                    *((f"t{index + 1}", (width,)) for index, width in
                      enumerate(geometric_widths(SENSING_FIRST, SENSING_STEP, 31, SENSING_DENSITY))))
SENSING_CELL = SwitchedSpec("sensing_cell", SENSING_UNIT, segments=SENSING_SEGMENTS, rows=22, pattern="saas",
                            switch_kind="sg13_hv_nmos", switch_length=3.1, switch_ratio=2.0, thermometer=True)

# The same segments steered between d and dump through pairs of the least thin-oxide switches, the trim study's
# second way; the base's switch on en is thick oxide, which does not leak when en is low
SENSING_STEERED = SwitchedSpec("sensing_steered", SENSING_UNIT, segments=SENSING_SEGMENTS, rows=22, pattern="sasas",
                               switch_kind="sg13_lv_nmos", switch_length=0.13, switch_width=0.15, thermometer=True,
                               steering=True, base_switch=DeviceSpec("sg13_hv_nmos", 0.3, 0.45))


# Least W of a thick-oxide unit inside its model's valid range, above the Activ rule that Magic draws to
THICK_LEAST_WIDTH = 0.3


# rppd divider of the plan: 44 bars of 0.8 x 77.1 um, about 1.1 MOhm, with its tap after 12 bars (k = 0.2727).
# The tap's mismatch goes with the bars' total area and width. The plan's 0.5 um width gives 0.10 % of k by
# hand against the divider's share of 0.08 %, 0.7 um gives 0.068 %, which 40 samples may read 18 % high,
# and 0.8 um gives 0.058 %.
DIVIDER_REFERENCE = DividerSpec("divider_reference", ResistorSpec(0.8, 77.1), units=44, taps=(("tap", 12),))
DIVIDER_SMALL = DividerSpec("divider_small", ResistorSpec(0.5, 2.0), units=6, taps=(("low", 2), ("high", 4)))


# Trim decoder of the plan: 5 bits to 31 true outputs t1 to t31 for the thermometer's series switches, whose
# gates are high when on. The sweep draws every other input the generator takes: 2, 3 and 4 bits, each also
# with a complement tb_i of each output for steering pairs, and 5 bits with complements.
DECODER = DecoderSpec("decoder", 5)


def decoder_sweep():
    """Decoders of 2, 3 and 4 bits with true outputs and with complements, and of 5 bits with complements"""

    cells = []
    for bits in (2, 3, 4):
        cells += [DecoderSpec(f"decoder_sweep_{bits}", bits),
                  DecoderSpec(f"decoder_sweep_{bits}_complement", bits, complement=True)]
    return cells + [DecoderSpec("decoder_complement", 5, complement=True)]


def divider_sweep():
    """Dividers at the edges of the generator's range: least bar, a wide bar with two taps and a wide space, a long
    bar with none"""

    least = ResistorSpec(kit.rule("Rppd_a"), kit.rule("Rppd_e"))
    return [
        DividerSpec("divider_sweep_least", least, units=2, taps=(("tap", 1),)),
        DividerSpec("divider_sweep_wide", ResistorSpec(5.0, 2.0), units=3, taps=(("low", 1), ("high", 2)), space=1.0),
        DividerSpec("divider_sweep_long", ResistorSpec(0.5, 100.0), units=2),
    ]


def sweep():
    """Arrays at the edges of the generator's range, for DRC and LVS in isolation"""

    width = kit.rule(devices.WIDTH_RULE)
    length = kit.rule(devices.LENGTH_RULE)
    narrow = round(devices.NARROW_WIDTH - devices.MAGIC_GRID, 3)
    cells = []
    for kind, short in (("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos")):
        (_, longest), (_, widest) = devices.valid_range(kind)
        cells += [
            ArraySpec(f"{short}_sweep_least", DeviceSpec(kind, width, length), 2, 2, (("a", 1), ("e", 3))),
            ArraySpec(f"{short}_sweep_fingers", DeviceSpec(kind, width, length, 4), 2, 3, (("a", 2), ("e", 4))),
            ArraySpec(f"{short}_sweep_single", DeviceSpec(kind, narrow, devices.NARROW_LONGEST), 1, 1, (("a", 1),)),
            ArraySpec(f"{short}_sweep_row", DeviceSpec(kind, devices.NARROW_WIDTH, round(devices.NARROW_LONGEST
                      + devices.MAGIC_GRID, 3)), 1, 4, (("a", 1), ("e", 3))),
            ArraySpec(f"{short}_sweep_column", DeviceSpec(kind, 1.0, 1.0, 2), 4, 1, (("a", 1), ("e", 1), ("f", 2))),
            ArraySpec(f"{short}_sweep_wide", DeviceSpec(kind, 5.0, 0.5, 3), 2, 2, (("a", 4),)),
            ArraySpec(f"{short}_sweep_tall", DeviceSpec(kind, widest, 0.5), 1, 2, (("a", 1), ("e", 1))),
        ]

        # Least-width units of the short gate contact: its shortest L, 1 um, the model's longest L, and the longest
        # stack of 4 that latch-up allows
        reach = longest_length(DeviceSpec(kind, width, 1.0, stack=4))
        cells += [
            ArraySpec(f"{short}_sweep_narrow_shortest", DeviceSpec(kind, width, devices.NARROW_SHORTEST), 2, 2,
                      (("a", 1), ("e", 3))),
            ArraySpec(f"{short}_sweep_narrow", DeviceSpec(kind, width, 1.0), 1, 2, (("a", 1), ("e", 1))),
            ArraySpec(f"{short}_sweep_narrow_longest", DeviceSpec(kind, width, longest), 1, 1, (("a", 1),)),
            ArraySpec(f"{short}_sweep_narrow_stack4", DeviceSpec(kind, width, min(reach, longest), stack=4), 1, 1,
                      (("a", 1),)),
        ]

        # Longest units of the model's range or the latch-up rule, at one and four fingers
        for fingers, suffix in ((1, ""), (4, "_fingers")):
            reach = longest_length(DeviceSpec(kind, devices.NARROW_WIDTH, 1.0, fingers))
            unit = DeviceSpec(kind, devices.NARROW_WIDTH, min(reach, longest), fingers)
            cells.append(ArraySpec(f"{short}_sweep_longest{suffix}", unit, 1, 1, (("a", 1),)))

        # Series stacks of 2, 3 and 4 devices: least size, long and wide, and the longest 4 that latch-up allows
        reach = longest_length(DeviceSpec(kind, devices.NARROW_WIDTH, 1.0, stack=4))
        cells += [
            ArraySpec(f"{short}_sweep_stack2", DeviceSpec(kind, width, length, stack=2), 2, 2, (("a", 1), ("e", 3))),
            ArraySpec(f"{short}_sweep_stack3", DeviceSpec(kind, 1.0, longest, stack=3), 1, 2, (("a", 1), ("e", 1))),
            ArraySpec(f"{short}_sweep_stack4", DeviceSpec(kind, devices.NARROW_WIDTH, min(reach, longest), stack=4),
                      1, 1, (("a", 1),)),
        ]

    # Thick-oxide NMOS units, for switches and start-up devices
    thick = DeviceSpec("sg13_hv_nmos", THICK_LEAST_WIDTH, kit.rule("Gat_a3"))
    cells += [
        ArraySpec("hvnmos_sweep_least", thick, 2, 2, (("a", 1), ("e", 3))),
        ArraySpec("hvnmos_sweep_fingers", DeviceSpec("sg13_hv_nmos", THICK_LEAST_WIDTH, thick.length, 4), 2, 3,
                  (("a", 2), ("e", 4))),
        ArraySpec("hvnmos_sweep_wide", DeviceSpec("sg13_hv_nmos", 5.0, 1.0, 2), 1, 2, (("a", 1), ("e", 1))),
    ]
    return cells


def pattern_sweep():
    """Pairs and mirrors at the edges of their patterns and of the unit's range"""

    width = kit.rule(devices.WIDTH_RULE)
    length = kit.rule(devices.LENGTH_RULE)
    least_nmos = DeviceSpec("sg13_lv_nmos", width, length)
    least_pmos = DeviceSpec("sg13_lv_pmos", width, length)
    least_thick = DeviceSpec("sg13_hv_nmos", THICK_LEAST_WIDTH, kit.rule("Gat_a3"))
    return [
        PairSpec("pair_sweep_nmos_least", least_nmos, units=2, rows=2),
        PairSpec("pair_sweep_hvnmos_least", least_thick, units=2, rows=2),
        MirrorSpec("mirror_sweep_hvnmos", DeviceSpec("sg13_hv_nmos", 1.0, 1.0), input_units=1, output_units=2,
                   rows=1, cascode=True),
        PairSpec("pair_sweep_pmos_row", DeviceSpec("sg13_lv_pmos", 1.0, 1.0, 2), units=4, rows=1),
        MirrorSpec("mirror_sweep_pmos_least", least_pmos, input_units=1, output_units=1, rows=1, cascode=True),
        MirrorSpec("mirror_sweep_nmos_odd", DeviceSpec("sg13_lv_nmos", 0.5, 1.0, 2), input_units=3,
                   output_units=6, rows=3, cascode=True),
        MirrorSpec("mirror_sweep_pmos_wide", DeviceSpec("sg13_lv_pmos", 5.0, 0.5, 3), input_units=1,
                   output_units=2, rows=1),
    ]


def switched_sweep():
    """Switched arrays at the edges of the generator's range: least units, thin-oxide switches, steering pairs, two
    fingers"""

    return [
        SwitchedSpec("switched_sweep_least", DeviceSpec("sg13_lv_nmos", 0.5, 1.0),
                     segments=(("base", 2), ("t0", 1), ("t1", 1)), rows=2, pattern="saas",
                     switch_kind="sg13_hv_nmos", switch_length=3.0),
        SwitchedSpec("switched_sweep_thin", DeviceSpec("sg13_lv_nmos", 1.0, 2.0),
                     segments=(("base", (2.0,)), ("t1", (0.5,)), ("t2", (0.6,))), rows=3, pattern="sa",
                     switch_kind="sg13_lv_nmos", switch_length=5.0, thermometer=True),
        SwitchedSpec("switched_sweep_steering", DeviceSpec("sg13_lv_nmos", 1.0, 2.0),
                     segments=(("base", (2.0,)), ("t1", (0.5,)), ("t2", (0.6,))), rows=3, pattern="sas",
                     switch_kind="sg13_lv_nmos", switch_length=0.13, switch_width=0.15, thermometer=True,
                     steering=True, base_switch=DeviceSpec("sg13_hv_nmos", 0.3, 0.45)),
        SwitchedSpec("switched_sweep_fingers", DeviceSpec("sg13_lv_nmos", 1.0, 5.0, 2),
                     segments=(("base", (1.5, 1.5)), ("t1", (1.0,)), ("t2", (1.2,))), rows=2, pattern="saas",
                     switch_kind="sg13_hv_nmos", switch_length=3.8, thermometer=True),
    ]


# Device groups: three PMOS current sources and an output copy of 4/5 um units on one gate and one source, and an
# NMOS diode of 10 units with two single units on its gate, each unit four 0.25/9.2 um devices in series as the
# reference loop study draws M1. Short end dummies save most of an end unit's width at each end of a row.
GROUP_PMOS = GroupSpec(
    "group_pmos", DeviceSpec("sg13_lv_pmos", width=4.0, length=5.0),
    members=(Member("src1", 3, "d1", "pg", "vdd"), Member("src2", 3, "d2", "pg", "vdd"),
             Member("src3", 3, "d3", "pg", "vdd"), Member("copy", 1, "out", "pg", "vdd")),
    rows=5, columns=2, dummy="vdd", short_ends=True)
GROUP_NMOS = GroupSpec(
    "group_nmos", DeviceSpec("sg13_lv_nmos", width=0.25, length=9.2, stack=4),
    members=(Member("ref", 10, "vg", "vg", "vss"), Member("copy_a", 1, "da", "vg", "vss"),
             Member("copy_b", 1, "db", "vg", "vss")),
    rows=12, columns=1, dummy="vss", short_ends=True)


def group_sweep():
    """Groups at the edges of the generator's range: least units, one member, many members with a centre place,
    thick oxide, fingers, the longest PMOS stack, a narrow stack with short ends and a wide stack at the least L"""

    width = kit.rule(devices.WIDTH_RULE)
    length = kit.rule(devices.LENGTH_RULE)
    narrow = round(devices.NARROW_WIDTH - devices.MAGIC_GRID, 3)
    reach = longest_length(DeviceSpec("sg13_lv_pmos", devices.NARROW_WIDTH, 1.0, stack=4))
    many = (Member("a", 1, "da", "g1", "vss"), Member("c", 1, "dc", "g1", "vss"), Member("e", 1, "de", "g2", "vss"),
            Member("f", 1, "g2", "g2", "vss"), Member("h", 2, "dh", "g1", "vss"), Member("k", 2, "dk", "g2", "s2"),
            Member("cap", 3, "vss", "g1", "vss"), Member("n", 4, "g1", "g1", "vss"))
    return [
        GroupSpec("group_sweep_nmos_least", DeviceSpec("sg13_lv_nmos", width, length),
                  (Member("a", 1, "da", "g", "vss"), Member("e", 2, "de", "g", "vss")), 2, 2, "vss"),
        GroupSpec("group_sweep_pmos_least", DeviceSpec("sg13_lv_pmos", width, length),
                  (Member("a", 1, "da", "da", "vdd"), Member("e", 2, "de", "da", "vdd")), 1, 3, "vdd", True),
        GroupSpec("group_sweep_single", DeviceSpec("sg13_lv_pmos", 1.0, 1.0, 2), (Member("a", 4, "d", "g", "s"),),
                  2, 2, "dummy"),
        GroupSpec("group_sweep_many", DeviceSpec("sg13_lv_nmos", 0.5, 1.0), many, 3, 5, "vss"),
        GroupSpec("group_sweep_hvnmos", DeviceSpec("sg13_hv_nmos", THICK_LEAST_WIDTH, 1.0, stack=2),
                  (Member("a", 2, "ga", "ga", "vss"), Member("e", 2, "de", "ga", "vss")), 2, 2, "vss", True),
        GroupSpec("group_sweep_fingers", DeviceSpec("sg13_lv_pmos", 0.5, 0.5, 4),
                  (Member("a", 3, "da", "g", "vdd"), Member("e", 1, "de", "g", "vdd")), 2, 2, "vdd", True),
        GroupSpec("group_sweep_pmos_stack", DeviceSpec("sg13_lv_pmos", devices.NARROW_WIDTH, reach, stack=4),
                  (Member("a", 1, "ga", "ga", "vdd"), Member("e", 1, "de", "ga", "vdd")), 2, 1, "vdd", True),
        GroupSpec("group_sweep_narrow", DeviceSpec("sg13_lv_nmos", narrow, devices.NARROW_LONGEST, stack=3),
                  (Member("a", 1, "da", "g", "vss"), Member("e", 2, "de", "g", "vss")), 1, 3, "vss", True),
        GroupSpec("group_sweep_short_stack", DeviceSpec("sg13_lv_nmos", 1.0, length, stack=2),
                  (Member("a", 1, "da", "g", "s"), Member("e", 1, "de", "g", "s")), 1, 2, "s"),
    ]


# Current per square (nA) against width (um) of sg13_lv_nmos as two 10 um devices in series, tt, 27 C,
# VDS = 0.25 V, at the gate where a 1 um stack carries the sensor's 37 nA per square. Made by
#   python3 -m jerlin.benches.width_density --length 10 --stack 2 --density 37 --corner tt
#       --widths 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6 2.8
SENSOR_DENSITY = ((0.8, 37.1846), (1.0, 37.0003), (1.2, 37.3672), (1.4, 38.0393), (1.6, 38.8992), (1.8, 39.8835),
                  (2.0, 40.9552), (2.2, 42.0908), (2.4, 43.2747), (2.6, 44.4962), (2.8, 45.7476))

# The sensor's sensing array: the sensing cell's steps of 3.1 % with sense devices of two 10 um in series, whose
# longer devices cut the spread over the kit's corners from 2.19 to 1.87 on the sensor's schematic. The base is
# always on while en is high, so its switch is a wide thick-oxide device of four 2/0.45 um fingers in place of the
# trims' twice their W/L; its drop at 1.08 V, ss, 0 C had moved the ratio +0.4 % over the supply range.
SENSOR_UNIT = DeviceSpec("sg13_lv_nmos", width=1.0, length=10.0, stack=2)
SENSOR_SEGMENTS = (("base", base_widths(SENSING_FIRST, SENSING_STEP, 13, SENSOR_DENSITY)),
                   *((f"t{index + 1}", (width,)) for index, width in
                     enumerate(geometric_widths(SENSING_FIRST, SENSING_STEP, 31, SENSOR_DENSITY))))
SENSING_CELL_2X10 = SwitchedSpec("sensing_cell_2x10", SENSOR_UNIT, segments=SENSOR_SEGMENTS, rows=22, pattern="saas",
                                 switch_kind="sg13_hv_nmos", switch_length=3.0, switch_ratio=2.0, thermometer=True,
                                 base_switch=DeviceSpec("sg13_hv_nmos", 2.0, 0.45, fingers=4))

# The sensor's divider: the reference divider's 44 bars with the tap after 13 of them, k = 0.2955
DIVIDER_TSENSE = DividerSpec("divider_tsense", ResistorSpec(0.8, 77.1), units=44, taps=(("tap", 13),))

# The reference loop's NMOS: M1 of ten strings of four 0.15/9.2 um devices, diode-connected, the amplifier's tail
# and the two replicas that feed the PMOS cascodes' bias diode, all one string on M1's gate, and the 1:1 mirror that
# turns the copy of Isense into the isense cascodes' bias, in the same unit
GROUP_LOOP_NMOS = GroupSpec(
    "group_loop_nmos", DeviceSpec("sg13_lv_nmos", width=0.15, length=9.2, stack=4),
    members=(Member("m1", 10, "vgs1", "vgs1", "vss"), Member("tail", 1, "tail", "vgs1", "vss"),
             Member("replica", 2, "casp", "vgs1", "vss"), Member("bias_in", 3, "bn", "bn", "vss"),
             Member("bias_out", 3, "casps", "bn", "vss")),
    rows=19, columns=1, dummy="vss", short_ends=True)

# The loop's PMOS sources: M3 into the divider's top, M4 into M1, and M5, the copy of Iref for the iref pin
GROUP_LOOP_PMOS = GroupSpec(
    "group_loop_pmos", DeviceSpec("sg13_lv_pmos", width=4.0, length=5.0),
    members=(Member("m3", 3, "m3m", "pg", "vdd"), Member("m4", 3, "m4m", "pg", "vdd"),
             Member("m5", 3, "m5m", "pg", "vdd")),
    rows=3, columns=3, dummy="vdd", short_ends=True)

# The isense mirror of eight 0.5/10 um units a side, its copy of an eighth of Isense for its cascode bias, and the
# loop amplifier's load of four units a side, diode on the divider top's side
GROUP_ISENSE = GroupSpec(
    "group_isense", DeviceSpec("sg13_lv_pmos", width=0.5, length=10.0),
    members=(Member("input", 8, "smi", "sin", "vdd"), Member("output", 8, "smo", "sin", "vdd"),
             Member("copy", 1, "bn", "sin", "vdd"), Member("load_in", 4, "ld", "ld", "vdd"),
             Member("load_out", 4, "pg", "ld", "vdd")),
    rows=9, columns=3, dummy="vdd", short_ends=True)

# Every PMOS cascode, outside the matched arrays: 4/1 um for the loop's three sources, 10/1 um for the isense mirror
GROUP_CASCODES = GroupSpec(
    "group_cascodes", DeviceSpec("sg13_lv_pmos", width=2.0, length=1.0),
    members=(Member("m3c", 2, "top", "casp", "m3m"), Member("m4c", 2, "vgs1", "casp", "m4m"),
             Member("m5c", 2, "iref", "casp", "m5m"), Member("inputc", 5, "sin", "casps", "smi"),
             Member("outputc", 5, "isense", "casps", "smo")),
    rows=4, columns=4, dummy="vdd", short_ends=True)

# The loop's amplifier: an NMOS pair of 40/2 um a side, two units of two 10 um fingers, common-centroid in one row.
# Its dummies sit on vss: the pair primitive ties them to the common source, and 14 such dummies on the amplifier's
# tail stopped ngspice's operating point from converging.
GROUP_AMPLIFIER = GroupSpec(
    "group_amplifier", DeviceSpec("sg13_lv_nmos", width=10.0, length=2.0, fingers=2),
    members=(Member("input_vgs1", 2, "pg", "vgs1", "tail"), Member("input_top", 2, "ld", "top", "tail")),
    rows=1, columns=4, dummy="vss", short_ends=True)

TSENSE_CELLS = (SENSING_CELL_2X10, DIVIDER_TSENSE, GROUP_LOOP_NMOS, GROUP_LOOP_PMOS, GROUP_ISENSE, GROUP_CASCODES,
                GROUP_AMPLIFIER, DECODER)


@functools.cache
def reference():
    """Every reference cell by name; the sweep reads the kit's rule table"""

    specs = (SENSE_ARRAY, NMOS_SMALL, PMOS_SMALL, *sweep(), PAIR_REFERENCE, PAIR_LARGE, MIRROR_OUTPUT, MIRROR_NMOS,
             *pattern_sweep(), SWITCHED_BINARY, SWITCHED_THERMOMETER, SENSING_CELL, *switched_sweep(), DIVIDER_REFERENCE,
             DIVIDER_SMALL, *divider_sweep(), DECODER, *decoder_sweep(), GROUP_PMOS, GROUP_NMOS,
             *group_sweep(), *(spec for spec in TSENSE_CELLS if spec is not DECODER))
    return {spec.name: spec for spec in specs}
