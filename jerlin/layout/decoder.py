"""Thermometer decoder: static CMOS gates of single Magic devices in rows, with an input bus and a wiring channel"""

from dataclasses import dataclass

import klayout.db as db

from jerlin import devices, kit
from jerlin.devices import DeviceSpec
from jerlin.layout.draw import TAP_WIDTH, LayoutError, nm, start_layout, snap_down, snap_up
from jerlin.layout.grid import check_flag, check_name, pack_lanes
from jerlin.layout.names import check_clashes

# Thin-oxide gates of the least width. The kit's NMOS leaks least at the least L, 0.53 nA at ff, 85 C and
# 1.32 V against 3.3 nA at L = 0.29 um, since its model gives the short device the higher threshold. The PMOS
# leaks less as it grows longer, 0.25 nA at 0.29 um. It has not been tried past the narrow window, from 0.40 um.
NMOS = DeviceSpec("sg13_lv_nmos", 0.15, 0.13)
PMOS = DeviceSpec("sg13_lv_pmos", 0.15, 0.29)

LEAST_BITS = 2
MOST_BITS = 5
SUPPLY = "vdd"
GROUND = "vss"

# Rows of gates: one up to this many bits, two above
SINGLE_ROW_BITS = 3

# Design choices in um
LABEL_LENGTH = 0.4
PIN_ROOM = 0.6

# Devices of each gate from the left, as (strip nets, gate inputs) of the NMOS chain and of the PMOS chain.
# Neighbours in a chain share their diffusion strip; x and y are the gate's inner nets.
CHAINS = {
    "inv": ((("out", "vss"), ("a",)), (("out", "vdd"), ("a",))),
    "nand2": ((("out", "x", "vss"), ("a", "b")), (("vdd", "out", "vdd"), ("a", "b"))),
    "nor2": ((("vss", "out", "vss"), ("a", "b")), (("out", "x", "vdd"), ("a", "b"))),
    "nand3": ((("out", "x", "y", "vss"), ("a", "b", "c")), (("vdd", "out", "vdd", "out"), ("a", "b", "c"))),
    "nor3": ((("out", "vss", "out", "vss"), ("a", "b", "c")), (("out", "x", "y", "vdd"), ("a", "b", "c"))),
    "aoi21": ((("vss", "x", "out", "vss"), ("b", "a", "c")), (("y", "vdd", "y", "out"), ("a", "b", "c"))),
    "oai21": ((("x", "vss", "x", "out"), ("a", "b", "c")), (("vdd", "y", "out", "vdd"), ("b", "a", "c"))),
}
PINS = ("a", "b", "c")


@dataclass(frozen=True)
class Gate:
    """One static CMOS gate: kind, input signals in the order a, b, c, and output signal"""

    kind: str
    inputs: tuple
    output: str


def logic(kind, values):
    """Output of a gate kind for its input values a, b, c"""

    a, b, c = (list(values) + [False, False])[:3]
    table = {"inv": not a, "nand2": not (a and b), "nor2": not (a or b), "nand3": not (a and b and c),
             "nor3": not (a or b or c), "aoi21": not (a and b or c), "oai21": not ((a or b) and c)}
    return table[kind]


def complement_thermometer(bits, prefix):
    """Gates that give prefix + r = NOT(value of bits >= r) for r = 1 to 2^m - 1, bits least first, m of 1 to 3"""

    if len(bits) == 1:
        (b0,) = bits
        return [Gate("inv", (b0,), f"{prefix}1")]
    if len(bits) == 2:
        b0, b1 = bits
        return [Gate("nor2", (b0, b1), f"{prefix}1"), Gate("inv", (b1,), f"{prefix}2"),
                Gate("nand2", (b1, b0), f"{prefix}3")]
    if len(bits) == 3:
        b0, b1, b2 = bits
        return [Gate("nor3", (b0, b1, b2), f"{prefix}1"), Gate("nor2", (b1, b2), f"{prefix}2"),
                Gate("aoi21", (b1, b0, b2), f"{prefix}3"), Gate("inv", (b2,), f"{prefix}4"),
                Gate("oai21", (b1, b0, b2), f"{prefix}5"), Gate("nand2", (b2, b1), f"{prefix}6"),
                Gate("nand3", (b2, b1, b0), f"{prefix}7")]
    raise LayoutError(f"a part of {len(bits)} bits needs gates of more than 3 inputs")


def evaluate(gates, values):
    """Every signal's value after the gates, given the input values by name; gates in any order of their inputs"""

    known = dict(values)
    waiting = list(gates)
    while waiting:
        ready = [gate for gate in waiting if all(signal in known for signal in gate.inputs)]
        if not ready:
            raise LayoutError(f"gates {[gate.output for gate in waiting]} wait for inputs that nothing drives")
        for gate in ready:
            known[gate.output] = logic(gate.kind, [known[signal] for signal in gate.inputs])
            waiting.remove(gate)
    return known


@dataclass(frozen=True)
class DecoderSpec:
    """Thermometer decoder of bits inputs trim0 (least) and up, and 2^bits - 1 outputs t1 and up, t_i high
    exactly when the code is at least i. With complement, each t_i has an inverted copy tb_i."""

    name: str
    bits: int
    complement: bool = False

    def check(self, kit_name=kit.KIT):
        """Raise LayoutError, DeviceError or KitError for a decoder that can't be drawn"""

        # Refuse another kit, or one that is not installed
        kit.kit_root(kit_name)

        check_name(self.name)
        if not isinstance(self.bits, int) or isinstance(self.bits, bool):
            raise LayoutError(f"bits must be a whole number from {LEAST_BITS} to {MOST_BITS}, not {self.bits!r}")
        if self.bits < LEAST_BITS:
            raise LayoutError(f"a decoder of {self.bits} bits has nothing to decode: the generator draws "
                              f"{LEAST_BITS} to {MOST_BITS} bits")
        if self.bits > MOST_BITS:
            raise LayoutError(f"a decoder of {self.bits} bits would have {2 ** self.bits - 1} outputs: the generator "
                              f"draws {LEAST_BITS} to {MOST_BITS} bits, the sensor's trim having 5")
        check_flag("complement", self.complement)
        for device in self.devices:
            device.check()
        cells = {device_cell(NMOS): "the decoder's NMOS cell", device_cell(PMOS): "the decoder's PMOS cell"}
        check_clashes(self.name, self.ports, {}, cells)
        return self

    @property
    def unit(self):
        """The NMOS of every gate"""

        return NMOS

    @property
    def pull_up(self):
        """The PMOS of every gate"""

        return PMOS

    @property
    def devices(self):
        return (NMOS, PMOS)

    @property
    def low_bits(self):
        return self.bits - self.bits // 2

    @property
    def inputs(self):
        return [f"trim{index}" for index in range(self.bits)]

    @property
    def outputs(self):
        count = 2 ** self.bits - 1
        names = [f"t{index}" for index in range(1, count + 1)]
        if self.complement:
            names += [f"tb{index}" for index in range(1, count + 1)]
        return names

    @property
    def ports(self):
        return [*self.inputs, *self.outputs, SUPPLY, GROUND]

    @property
    def rows(self):
        return 1 if self.bits <= SINGLE_ROW_BITS else 2

    def groups(self):
        """Gates in placement groups: the high part's thermometer with the outputs at whole steps of the low part,
        then one group for each low value r with its thermometer gate and the outputs of that r.

        With i = q 2^l + r, t_i = H(q + 1) OR (H(q) AND L(r)), where H and L are the thermometers of the high
        and the low bits. The gates take their complements hb and lb, so that each output is one gate."""

        low = self.low_bits
        high = self.bits - low
        step = 2 ** low
        top = 2 ** high - 1
        low_part = complement_thermometer(self.inputs[:low], "lb")
        high_part = complement_thermometer(self.inputs[low:], "hb")

        def output(gate):
            inverted = [Gate("inv", (gate.output,), f"tb{gate.output[1:]}")] if self.complement else []
            return [gate, *inverted]

        first = list(high_part)
        for q in range(1, top + 1):
            first += output(Gate("inv", (f"hb{q}",), f"t{q * step}"))
        groups = [first]
        for r in range(1, step):
            group = [low_part[r - 1]]
            for q in range(top + 1):
                name = f"t{q * step + r}"
                if q == 0:
                    gate = Gate("nand2", ("hb1", f"lb{r}"), name)
                elif q == top:
                    gate = Gate("nor2", (f"hb{q}", f"lb{r}"), name)
                else:
                    gate = Gate("oai21", (f"hb{q}", f"lb{r}", f"hb{q + 1}"), name)
                group += output(gate)
            groups.append(group)
        return groups

    def gates(self):
        return [gate for group in self.groups() for gate in group]

    def transistors(self):
        return sum(2 * len(CHAINS[gate.kind][0][1]) for gate in self.gates())

    def row_groups(self):
        """Groups of each row, split so that the rows hold about as many transistors"""

        groups = self.groups()
        if self.rows == 1:
            return [groups]
        sizes = [sum(len(CHAINS[gate.kind][0][1]) for gate in group) for group in groups]
        total = sum(sizes)
        split = min(range(1, len(groups)), key=lambda index: abs(2 * sum(sizes[:index]) - total))
        return [groups[:split], groups[split:]]


@dataclass
class DevicePlan:
    """One Magic device in its own frame: strips centred at -half and +half, Activ from -activ_half to
    +activ_half, the gate pad at x = 0"""

    cell: db.Cell
    half: int
    activ_half: int
    strip: db.Box
    cover: db.Box
    pad: db.Box
    implant_bottom: int
    implant_top: int
    well_top: int

    @property
    def pitch(self):
        return 2 * self.half

    @property
    def inset(self):
        """Strip centre inside the Activ edge"""

        return self.activ_half - self.half


def device_cell(spec):
    """Cell of one of the decoder's devices"""

    return f"decoder_{spec.name}"


def device_plan(layout, spec, cache_dir, kit_name):
    """Load a device and read its geometry; refuse one whose strips or pad sit off centre"""

    cell, terminals = devices.load(layout, spec, cache_dir, kit_name, cell_name=device_cell(spec))
    left, right = terminals.metal2[0], terminals.metal2[-1]
    half = (right.left + right.right) // 2
    pad = terminals.gates[0]
    if (left.left + left.right) // 2 != -half or pad.left + pad.right != 0 or -terminals.activ.left != \
            terminals.activ.right:
        raise LayoutError(f"{spec.name}: strips, Activ or gate pad are not centred on the gate")

    def edge(name, side):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))
        return None if region.is_empty() else getattr(region.bbox(), side)

    return DevicePlan(cell, half, terminals.activ.right, terminals.drains[0], left, pad, edge("pSD", "bottom"),
                      edge("pSD", "top"), edge("NWell", "top"))


@dataclass
class Chain:
    """Devices of one kind in a run that share their strips: strip nets and gate signals from the left"""

    kind: str
    strips: tuple
    inputs: tuple
    gate: Gate
    left: int = 0


def pack(segments, space):
    """Level of each (key, low, high) segment: the grid's first-fit lanes, taken from the lowest start up"""

    ordered = sorted(segments, key=lambda segment: (segment[1], segment[2], segment[0]))
    return pack_lanes({key: (low, high) for key, low, high in ordered}, space)


class RowPlan:
    """Shapes of one row of gates in its own frame, device origins at y = 0.

    Above the devices, gate pads rise on Metal1 to a bus of Metal2 levels. Below them, strips drop on Metal2 to
    a channel of Metal3 levels, over a Metal1 vdd rail on n-taps and a Metal1 vss rail on a p-tap.
    external: the x where each signal that enters or leaves the row's bus must reach, by name. ports: the
    outputs to label."""

    def __init__(self, groups, plans, rules, kit_name, left, external, ports):
        self.rules = rules
        self.ports = set(ports)
        self.plans = plans
        self.kit_name = kit_name
        self.external = dict(external)
        self.gates = [gate for group in groups for gate in group]
        if not self.gates:
            raise LayoutError("a row with no gates")
        nmos, pmos = plans["n"], plans["p"]
        if (nmos.strip.top, nmos.strip.bottom, nmos.cover.top, nmos.pad.bottom) != \
                (pmos.strip.top, pmos.strip.bottom, pmos.cover.top, pmos.pad.bottom):
            raise LayoutError("the NMOS and PMOS strips or gate pads do not line up")
        self.used = {signal for gate in self.gates for signal in gate.inputs}
        self.clear = rules.reach + rules.metal_space + rules.wire // 2
        self.place(left)
        self.frame()
        self.route()

    def rule(self, name):
        return nm(kit.rule(name, self.kit_name))

    def rises(self, gate):
        """True where the gate's output goes up to the bus"""

        return gate.output in self.used or gate.output in self.external

    def place(self, left):
        """Chains from the left, every other gate mirrored so that PMOS chains pair up in one well"""

        self.chains = []
        for index, gate in enumerate(self.gates):
            nets = {"out": gate.output, "vdd": SUPPLY, "vss": GROUND, "x": f"{gate.output}_x",
                    "y": f"{gate.output}_y"}
            signals = dict(zip(PINS, gate.inputs))
            pair = [Chain(kind, tuple(nets[net] for net in strips), tuple(signals[pin] for pin in inputs), gate)
                    for kind, (strips, inputs) in zip("np", CHAINS[gate.kind])]
            if index % 2:
                pair = [Chain(chain.kind, chain.strips[::-1], chain.inputs[::-1], gate) for chain in pair[::-1]]
            self.chains += pair

        # Space chains by kind, and wider where a gap column takes a gate's output up to the bus
        self.gaps = {}
        first = self.chains[0]
        first.left = snap_up(left + self.clear - self.plans[first.kind].inset)
        for before, chain in zip(self.chains, self.chains[1:]):
            gap = before.gate is not chain.gate and self.rises(before.gate)
            space = self.rule("Act_b") if before.kind == chain.kind else self.rule("NW_c") + self.rule("NW_d")
            if gap:
                space = max(space, snap_up(2 * self.clear - self.plans[before.kind].inset
                                           - self.plans[chain.kind].inset))
            chain.left = self.chain_right(before) + space

            # Put the gap column halfway between the chains it parts
            if gap:
                self.gaps[before.gate.output] = snap_down((self.strip_xs(before)[-1] + self.strip_xs(chain)[0]) // 2)
        last = self.chains[-1]
        self.right = self.chain_right(last) + self.rule("NW_c")
        if self.rises(last.gate):
            self.gaps[last.gate.output] = snap_up(self.strip_xs(last)[-1] + self.clear)
            self.right = max(self.right, self.gaps[last.gate.output] + self.clear)

    def chain_right(self, chain):
        plan = self.plans[chain.kind]
        return chain.left + 2 * plan.activ_half + (len(chain.inputs) - 1) * plan.pitch

    def strip_xs(self, chain):
        plan = self.plans[chain.kind]
        return [chain.left + plan.inset + index * plan.pitch for index in range(len(chain.strips))]

    def pad_xs(self, chain):
        plan = self.plans[chain.kind]
        return [chain.left + plan.activ_half + index * plan.pitch for index in range(len(chain.inputs))]

    def frame(self):
        """Heights of the strips' Metal1, the taps, rails and wells, and the first channel and bus levels"""

        rules = self.rules
        nmos, pmos = self.plans["n"], self.plans["p"]
        tap = nm(TAP_WIDTH)
        self.strip_bottom = nmos.strip.top - rules.length_for_area(nmos.strip.width(), rules.metal1_area)
        self.ntap_top = snap_down(min(pmos.implant_bottom - self.rule("pSD_d"), self.strip_bottom - self.rule("M1_e")))
        self.ntap_bottom = self.ntap_top - tap
        self.well_bottom = self.ntap_bottom - self.rule("NW_e")
        self.ptap_top = self.well_bottom - self.rule("NW_f")
        self.ptap_bottom = self.ptap_top - tap
        self.vss_y = snap_down((self.ptap_top + self.ptap_bottom) // 2)
        self.well_top = pmos.well_top
        self.level_zero = snap_down((nmos.cover.bottom + nmos.cover.top) // 2)
        self.bus_zero = snap_up(nmos.cover.top + rules.metal_space + rules.wire // 2)

        # Lowest top of a riser that gives the pad and riser together the Metal1 area
        pad = nmos.pad
        missing = max(0, rules.metal1_area - pad.width() * pad.height())
        self.riser_floor = snap_up(pad.top + -(-missing // rules.riser)) + nm(kit.GRID)

    def level(self, index):
        """Channel level below the devices"""

        return self.level_zero - index * self.rules.track_pitch

    def bus(self, index):
        """Bus level above the devices"""

        return self.bus_zero + index * self.rules.track_pitch

    def route(self):
        """Levels of the channel's nets and of the bus's signals"""

        reach = self.rules.reach
        strips = {}
        self.first_strip = {}
        for chain in self.chains:
            for x, net in zip(self.strip_xs(chain), chain.strips):
                strips.setdefault(net, []).append(x)
                if x < self.first_strip.get(net, (x + 1, None))[0]:
                    self.first_strip[net] = (x, self.plans[chain.kind])

        # Channel: each output, with its gap column, and each inner net of two strips
        segments = []
        for gate in self.gates:
            for net in (gate.output, f"{gate.output}_x", f"{gate.output}_y"):
                xs = list(strips.get(net, []))
                if net == gate.output and net in self.gaps:
                    xs.append(self.gaps[net])
                if len(xs) > 1:
                    segments.append((net, min(xs) - reach, max(xs) + reach))
        self.channel = {key: (low, high) for key, low, high in segments}
        self.channel_levels = pack(segments, self.rules.metal_space)

        # Bus: each signal from its pads to its gap column or its external entry
        pads = {}
        for chain in self.chains:
            for x, signal in zip(self.pad_xs(chain), chain.inputs):
                pads.setdefault(signal, []).append(x)
        segments = []
        for signal in sorted(set(pads) | set(self.external) | set(self.gaps)):
            xs = list(pads.get(signal, [])) + list(self.external.get(signal, []))
            if signal in self.gaps:
                xs.append(self.gaps[signal])
            if signal not in self.gaps and signal not in self.external:
                raise LayoutError(f"signal {signal} of this row comes from no gate and no entry")
            segments.append((signal, min(xs) - reach, max(xs) + reach))
        self.bus_segments = {key: (low, high) for key, low, high in segments}
        self.bus_levels = pack(segments, self.rules.metal_space)

    def draw(self, emit):
        """Emit every device, box and label of the row through emit(kind, ...), in the row's own frame"""

        rules = self.rules
        reach = rules.reach
        half = rules.wire // 2
        top_level = {signal: self.bus(level) for signal, level in self.bus_levels.items()}

        # Devices, each with its strips lengthened to the Metal1 area and its pad risen to its signal's level
        for chain in self.chains:
            plan = self.plans[chain.kind]
            for x, signal in zip(self.pad_xs(chain), chain.inputs):
                emit("device", plan.cell, x)
                y = top_level[signal]
                emit("box", "Metal1", x - rules.riser // 2, plan.pad.bottom, x + rules.riser // 2,
                     max(y + reach, self.riser_floor))
                emit("via", "Via1", x, y)
            for x, net in zip(self.strip_xs(chain), chain.strips):
                strip = plan.strip
                emit("box", "Metal1", x - strip.width() // 2, self.strip_bottom, x + strip.width() // 2, strip.top)
                if net == SUPPLY:
                    emit("box", "Metal1", x - strip.width() // 2, self.ntap_top, x + strip.width() // 2, strip.top)
                cover = plan.cover
                if net == GROUND:
                    emit("via", "Via1", x, self.vss_y)
                elif net in self.channel:
                    emit("via", "Via2", x, self.level(self.channel_levels[net]))
                emit("box", "Metal2", x - cover.width() // 2, self.strip_foot(plan, net), x + cover.width() // 2,
                     cover.top)

        # Channel tracks and the gap columns up to the bus
        for net, (low, high) in self.channel.items():
            y = self.level(self.channel_levels[net])
            emit("box", "Metal3", low, y - half, high, y + half)
        for signal, x in self.gaps.items():
            low = self.level(self.channel_levels[signal])
            high = top_level[signal]
            emit("box", "Metal3", x - half, low - half, x + half, high + reach)
            emit("via", "Via2", x, high)

        # Bus levels
        for signal, (low, high) in self.bus_segments.items():
            y = top_level[signal]
            emit("box", "Metal2", low, y - half, high, y + half)

        # Label each output port at the foot of the Metal2 of its first strip
        for gate in self.gates:
            if gate.output not in self.ports:
                continue
            x, plan = self.first_strip[gate.output]
            foot = self.strip_foot(plan, gate.output)
            emit("label", "Metal2", gate.output, x - half, foot, x + half, foot + nm(LABEL_LENGTH))

        # A well and an n-tap over each run of PMOS chains
        runs = []
        before = None
        for chain in self.chains:
            if chain.kind == "p" and before is not None and before.kind == "p":
                runs[-1].append(chain)
            elif chain.kind == "p":
                runs.append([chain])
            before = chain
        for run in runs:
            plan = self.plans["p"]
            x0 = run[0].left - self.rule("NW_c")
            x1 = self.chain_right(run[-1]) + self.rule("NW_c")
            emit("box", "NWell", x0, self.well_bottom, x1, self.well_top)

            # Cover the run with one pSD, which fills the notches of Magic's implant between devices
            margin = self.rule("pSD_c")
            emit("box", "pSD", x0 + self.rule("NW_c") - margin, plan.implant_bottom, x1 - self.rule("NW_c") + margin,
                 plan.implant_top)
            inset = self.rule("NW_e")
            emit("tap", x0 + inset, self.ntap_bottom, x1 - inset, self.ntap_top, None)

    def strip_foot(self, plan, net):
        """Bottom of a strip's Metal2: at its channel level or the vss rail, and long enough for the area rule"""

        rules = self.rules
        cover = plan.cover
        bottom = min(cover.bottom, cover.top - rules.length_for_area(cover.width(), rules.metal_area))
        if net == GROUND:
            return self.vss_y - rules.reach
        if net in self.channel:
            return min(bottom, self.level(self.channel_levels[net]) - rules.reach)
        return bottom

    @property
    def top(self):
        """Highest Metal of the row: the risers and gap columns at the top bus level, or the shortest riser"""

        return max(self.bus(max(self.bus_levels.values(), default=0)) + self.rules.reach, self.riser_floor)

    @property
    def lowest_metal3(self):
        return self.level(max(self.channel_levels.values(), default=0)) - self.rules.wire // 2

    @property
    def lowest_metal2(self):
        return self.vss_y - self.rules.reach


def cross_signals(rows):
    """Signals that a row above the first takes from below it, in order of first use"""

    found = []
    for row in rows[1:]:
        made = {gate.output for gate in row}
        for gate in row:
            found += [signal for signal in gate.inputs if signal not in made and signal not in found]
    return found


def draw_decoder(spec, cache_dir, kit_name=kit.KIT):
    """Layout of the decoder as a klayout.db.Layout whose top cell is spec.name"""

    spec.check(kit_name)
    layout, top, canvas, rules = start_layout(spec.name, kit_name)
    plans = {"n": device_plan(layout, NMOS, cache_dir, kit_name), "p": device_plan(layout, PMOS, cache_dir, kit_name)}
    half = rules.wire // 2
    reach = rules.reach

    # Columns at the left end join the rows' rails and carry signals from the first row to the others
    row_gates = [[gate for group in groups for gate in group] for groups in spec.row_groups()]
    crossing = cross_signals(row_gates)
    columns = [SUPPLY, GROUND, *crossing] if len(row_gates) > 1 else []
    first = nm(PIN_ROOM) + half
    column_x = {name: first + index * rules.track_pitch for index, name in enumerate(columns)}
    left = column_x[columns[-1]] if columns else nm(PIN_ROOM)

    # Plan the rows: pins enter the first at x = 0
    rows = []
    for index, groups in enumerate(spec.row_groups()):
        external = {}
        if index == 0:
            external = {signal: [reach] for signal in spec.inputs}
            for signal in crossing:
                external.setdefault(signal, []).append(column_x[signal])
        else:
            made = {gate.output for group in groups for gate in group}
            external = {signal: [column_x[signal]] for signal in crossing if signal not in made}
        rows.append(RowPlan(groups, plans, rules, kit_name, left, external, spec.outputs))
    right = max(row.right for row in rows)

    # Stack the rows with each Metal clear of the row below
    heights = [0]
    for below, above in zip(rows, rows[1:]):
        needs = [below.top + nm(kit.rule("M1_e", kit_name)) - above.ptap_bottom,
                 below.bus(max(below.bus_levels.values())) + half + rules.metal_space - above.lowest_metal2,
                 below.top + rules.metal_space - above.lowest_metal3]
        heights.append(heights[-1] + snap_up(max(needs)))

    # Draw each row, its rails and taps
    for row, y0 in zip(rows, heights):
        def emit(kind, *values, y0=y0):
            if kind == "device":
                cell, x = values
                top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, y0))))
            elif kind == "box":
                name, x0, low, x1, high = values
                canvas.box(name, x0, low + y0, x1, high + y0)
            elif kind == "via":
                name, x, y = values
                canvas.square(name, x, y + y0, rules.via1 if name == "Via1" else rules.via2)
            elif kind == "label":
                name, text, x0, low, x1, high = values
                canvas.label(name, text, x0, low + y0, x1, high + y0)
            elif kind == "tap":
                x0, low, x1, high, implant = values
                canvas.tap_strip(x0, low + y0, x1, high + y0, implant, horizontal=True)

        row.draw(emit)
        canvas.box("Metal1", 0, row.ntap_bottom + y0, right, row.ntap_top + y0)
        canvas.tap_strip(0, row.ptap_bottom + y0, right, row.ptap_top + y0, "pSD", horizontal=True)

    # Label the pins on the first row: inputs on their bus levels, rails at the left end
    first_row = rows[0]
    length = nm(LABEL_LENGTH)
    for signal in spec.inputs:
        y = first_row.bus(first_row.bus_levels[signal])
        canvas.label("Metal2", signal, 0, y - half, length, y + half)
    canvas.label("Metal1", SUPPLY, 0, first_row.ntap_bottom, length, first_row.ntap_top)
    canvas.label("Metal1", GROUND, 0, first_row.ptap_bottom, length, first_row.ptap_top)

    # Join the rails and carry the crossing signals up the columns
    pad = rules.length_for_area(rules.wire, rules.metal_area)
    for name, x in column_x.items():
        ends = []
        for row, y0 in zip(rows, heights):
            if name in (SUPPLY, GROUND):
                y = y0 + (snap_down((row.ntap_top + row.ntap_bottom) // 2) if name == SUPPLY else row.vss_y)
                canvas.square("Via1", x, y, rules.via1)
                canvas.box("Metal2", snap_down(x - pad // 2), y - half, snap_down(x - pad // 2) + pad, y + half)
            elif name in row.bus_levels:
                y = y0 + row.bus(row.bus_levels[name])
            else:
                continue
            canvas.square("Via2", x, y, rules.via2)
            ends.append(y)
        canvas.box("Metal3", x - half, min(ends) - reach, x + half, max(ends) + reach)
    return layout
