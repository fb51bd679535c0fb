"""Thermometer decoder generator, gate list and schematic tests"""

import hashlib
import itertools

import klayout.db as db
import pytest

from jerlin import cells, kit
from jerlin.benches.decoder import thermometer
from jerlin.layout.decoder import (CHAINS, DecoderSpec, Gate, complement_thermometer, draw_decoder, evaluate, logic,
                                   pack)
from jerlin.layout.draw import LayoutError, write_gds
from jerlin.schematic import GATE_NETWORKS, decoder_netlist

SMALL = DecoderSpec("small", 2)

# The 3-bit decoder by hand: one row a code from 0 to 7, outputs t1 to t7
TRUTH_TABLE_3 = [
    (0, 0, 0, 0, 0, 0, 0),
    (1, 0, 0, 0, 0, 0, 0),
    (1, 1, 0, 0, 0, 0, 0),
    (1, 1, 1, 0, 0, 0, 0),
    (1, 1, 1, 1, 0, 0, 0),
    (1, 1, 1, 1, 1, 0, 0),
    (1, 1, 1, 1, 1, 1, 0),
    (1, 1, 1, 1, 1, 1, 1),
]

# Each gate kind by hand, output for inputs (a, b, c) from 000 to 111, a the most significant
GATE_TABLES = {
    "inv": (1, 1, 1, 1, 0, 0, 0, 0),
    "nand2": (1, 1, 1, 1, 1, 1, 0, 0),
    "nor2": (1, 1, 0, 0, 0, 0, 0, 0),
    "nand3": (1, 1, 1, 1, 1, 1, 1, 0),
    "nor3": (1, 0, 0, 0, 0, 0, 0, 0),
    "aoi21": (1, 0, 1, 0, 1, 0, 0, 0),
    "oai21": (1, 1, 1, 0, 1, 0, 1, 0),
}


def test_model_matches_the_hand_truth_table_of_three_bits():
    for code, row in enumerate(TRUTH_TABLE_3):
        print(f"decoder: model at code {code}", flush=True)
        outputs = thermometer(code, 3)
        assert list(outputs) == [f"t{index}" for index in range(1, 8)]
        assert tuple(int(value) for value in outputs.values()) == row


def test_gate_logic_matches_hand_tables():
    for kind, table in GATE_TABLES.items():
        print(f"decoder: {kind} by hand", flush=True)
        for row, (a, b, c) in enumerate(itertools.product((False, True), repeat=3)):
            assert logic(kind, (a, b, c)) == bool(table[row]), (kind, a, b, c)


def test_transistor_networks_give_the_gate_logic():
    # Solve each gate's schematic network as switches: the output is high only through the PMOS to vdd
    for kind, network in GATE_NETWORKS.items():
        for values in itertools.product((False, True), repeat=3):
            levels = dict(zip("abc", values))
            for rail in ("vdd", "vss"):
                reached = {rail}
                grew = True
                while grew:
                    grew = False
                    for device, drain, gate, source in network:
                        on = levels[gate] if device == "n" else not levels[gate]
                        if on and (drain in reached) != (source in reached):
                            reached |= {drain, source}
                            grew = True
                if rail == "vdd":
                    high = "out" in reached
                else:
                    low = "out" in reached
            assert high != low, (kind, values)
            assert high == logic(kind, values), (kind, values)


def test_gates_give_the_model_at_every_code():
    for bits, complement in itertools.product(range(2, 6), (False, True)):
        spec = DecoderSpec(f"decoder_{bits}", bits, complement)
        print(f"decoder: {bits} bits, complement {complement}, {len(spec.gates())} gates", flush=True)
        for code in range(2 ** bits):
            inputs = {f"trim{index}": bool(code >> index & 1) for index in range(bits)}
            values = evaluate(spec.gates(), inputs)
            for name, high in thermometer(code, bits).items():
                assert values[name] == high, (bits, code, name)
                if complement:
                    assert values[f"tb{name[1:]}"] == (not high), (bits, code, name)


def test_gates_have_at_most_three_inputs_and_one_driver_a_net():
    spec = cells.DECODER
    outputs = [gate.output for gate in spec.gates()]
    assert len(outputs) == len(set(outputs))
    assert all(len(gate.inputs) == len(CHAINS[gate.kind][0][1]) <= 3 for gate in spec.gates())
    assert spec.transistors() == 190


def test_a_part_of_four_bits_is_refused():
    with pytest.raises(LayoutError, match="more than 3 inputs"):
        complement_thermometer(["a", "b", "c", "d"], "x")


def test_gates_waiting_on_an_undriven_signal_fail():
    with pytest.raises(LayoutError, match="nothing drives"):
        evaluate([Gate("inv", ("floating",), "out")], {"trim0": True})


BAD_DECODERS = [
    ("no bits", DecoderSpec("bad", 0), "nothing to decode"),
    ("one bit", DecoderSpec("bad", 1), "nothing to decode"),
    ("negative bits", DecoderSpec("bad", -1), "nothing to decode"),
    ("six bits", DecoderSpec("bad", 6), "would have 63 outputs"),
    ("seven bits", DecoderSpec("bad", 7), "would have 127 outputs"),
    ("bits not whole", DecoderSpec("bad", 2.5), "whole number from 2 to 5"),
    ("bits a float", DecoderSpec("bad", 5.0), "whole number from 2 to 5"),
    ("bits as text", DecoderSpec("bad", "5"), "whole number from 2 to 5"),
    ("bits true", DecoderSpec("bad", True), "whole number from 2 to 5"),
    ("bits missing", DecoderSpec("bad", None), "whole number from 2 to 5"),
    ("complement not a flag", DecoderSpec("bad", 3, complement="yes"), "True or False"),
    ("name not an identifier", DecoderSpec("bad name", 3), "plain identifier"),
]


@pytest.mark.parametrize("case, spec, words", BAD_DECODERS, ids=[case[0] for case in BAD_DECODERS])
def test_bad_decoder_is_refused_and_nothing_written(refused_unbuilt, case, spec, words):
    refused_unbuilt(spec, LayoutError, words)


def test_edges_of_the_range_are_accepted():
    for bits in (2, 5):
        for complement in (False, True):
            DecoderSpec("edge", bits, complement).check()


def test_rows_split_by_transistors():
    assert cells.reference()["decoder_sweep_3"].rows == 1
    for spec in (cells.DECODER, cells.reference()["decoder_complement"]):
        first, second = spec.row_groups()
        counts = [sum(len(CHAINS[gate.kind][0][1]) for group in row for gate in group) for row in (first, second)]
        print(f"decoder: {spec.name} rows of {counts} transistor pairs", flush=True)
        assert abs(counts[0] - counts[1]) <= max(len(group) for group in spec.groups()) * 3
        assert [gate for row in (first, second) for group in row for gate in group] == spec.gates()


def test_pack_in_both_orders_and_at_the_space():
    assert pack([("a", 0, 100), ("b", 50, 150)], 10) == {"a": 0, "b": 1}
    assert pack([("b", 50, 150), ("a", 0, 100)], 10) == {"a": 0, "b": 1}
    assert pack([("a", 0, 100), ("b", 110, 150)], 10) == {"a": 0, "b": 0}
    assert pack([("a", 0, 100), ("b", 109, 150)], 10) == {"a": 0, "b": 1}
    assert pack([("a", 0, 100), ("b", 109, 150), ("c", 200, 300)], 10) == {"a": 0, "b": 1, "c": 0}


def test_netlist_has_every_transistor_with_its_body():
    for spec in (cells.DECODER, cells.reference()["decoder_complement"]):
        text = decoder_netlist(spec)
        lines = [line.split() for line in text.splitlines() if line.startswith("X")]
        print(f"decoder: {spec.name} schematic of {len(lines)} transistors", flush=True)
        assert len(lines) == spec.transistors()
        assert all("m=" not in line for line in text.splitlines())
        assert text.splitlines()[1].split()[2:] == spec.ports
        for line in lines:
            kind, body = line[5], line[4]
            assert (kind, body) in (("sg13_lv_nmos", "vss"), ("sg13_lv_pmos", "vdd")), line


def test_layout_has_every_gate_and_labelled_ports(tmp_path, device_cache):
    for spec in (SMALL, DecoderSpec("small_pair", 4, complement=True)):
        print(f"decoder: drawing {spec.name}", flush=True)
        path = write_gds(draw_decoder(spec, device_cache), tmp_path / f"{spec.name}.gds")
        read = db.Layout()
        read.read(str(path))
        top = read.top_cell()

        def region(name):
            return db.Region(top.begin_shapes_rec(read.layer(*kit.LAYERS[name])))

        gates = (region("GatPoly") & region("Activ")).merged()
        assert gates.count() == spec.transistors()
        labels = {shape.text.string for layer in ("Metal1.text", "Metal2.text")
                  for shape in top.shapes(read.layer(*kit.LAYERS[layer])).each(db.Shapes.STexts)}
        assert labels == set(spec.ports)

        # Half the gates, the PMOS, lie in a well and under pSD, the NMOS half outside both
        well = region("NWell").merged()
        implant = region("pSD").merged()
        assert (gates & well & implant).merged().count() == spec.transistors() // 2
        assert (gates - well - implant).merged().count() == spec.transistors() // 2


def test_repeated_build_gives_identical_bytes(tmp_path, device_cache):
    digests = []
    for index in range(2):
        path = write_gds(draw_decoder(SMALL, device_cache), tmp_path / f"small_{index}.gds")
        digests.append(hashlib.sha256(path.read_bytes()).hexdigest())
    assert digests[0] == digests[1]
