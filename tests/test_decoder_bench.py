"""Decoder bench tests: the model's levels, the worst picks, failing inputs, and hand figures on the schematic"""

import math
from pathlib import Path

import pytest

from jerlin import cells, kit
from jerlin.benches import decoder, gate_leakage, spice
from jerlin.benches.decoder import BenchError
from jerlin.devices import DeviceSpec
from jerlin.layout.decoder import DecoderSpec, evaluate
from jerlin.layout.switched import SwitchedSpec
from jerlin.schematic import GATE_NETWORKS, device_line, write_netlist

VDD = 1.32
HOT = 85
SMALL = DecoderSpec("small", 2)


def _header(folder, corner="tt", temp=27):
    """Header like signoff's, thin- and thick-oxide MOS models"""

    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    path = Path(folder) / f"header_{corner}_{temp}.spice"
    path.write_text(f"* {corner}\n.lib {models / 'cornerMOSlv.lib'} mos_{corner}\n"
                    f".lib {models / 'cornerMOShv.lib'} mos_{corner}\n.option seed=1\n.temp {temp}\n")
    return path


def _ideal(spec, vdd=VDD):
    """Printed values of a perfect decoder: every output at its rail, 10 nA at every code"""

    values = {}
    for code in range(2 ** spec.bits):
        for output, high in decoder.expected_levels(spec, code).items():
            values[decoder.value_name(code, output)] = vdd if high else 0.0
        values[decoder.value_name(code, "supply")] = 10e-9
    return values


def _log(values):
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decoder")
    return {spec.name: write_netlist(spec, folder / f"{spec.name}.spice") for spec in (cells.DECODER, SMALL)}


def test_code_levels_of_the_inputs():
    print("decoder: inputs at code 5", flush=True)
    assert decoder.input_levels(cells.DECODER, 5, VDD) == {"trim0": VDD, "trim1": 0.0, "trim2": VDD, "trim3": 0.0,
                                                          "trim4": 0.0}


def test_codes_outside_the_range_fail():
    for code in (-1, 32, 1.0, True, None):
        print(f"decoder: code {code!r}", flush=True)
        with pytest.raises(BenchError, match="outside"):
            decoder.thermometer(code, 5)
        with pytest.raises(BenchError, match="outside"):
            decoder.input_levels(cells.DECODER, code, VDD)


def test_complement_levels_are_the_inverse():
    spec = cells.reference()["decoder_complement"]
    levels = decoder.expected_levels(spec, 9)
    assert len(levels) == 62
    assert [name for name, high in levels.items() if high and name.startswith("t") and name[1] != "b"] == \
        [f"t{index}" for index in range(1, 10)]
    assert all(levels[f"tb{index}"] == (index > 9) for index in range(1, 32))


def test_wrong_output_just_past_half_the_swing():
    print("decoder: levels at 0.499 and 0.501 of the swing", flush=True)
    assert decoder.is_wrong(0.499 * VDD, True, VDD)
    assert not decoder.is_wrong(0.501 * VDD, True, VDD)
    assert decoder.is_wrong(0.501 * VDD, False, VDD)
    assert not decoder.is_wrong(0.499 * VDD, False, VDD)
    assert decoder.is_wrong(0.5 * VDD, True, VDD) and decoder.is_wrong(0.5 * VDD, False, VDD)


def test_margin_just_past_ten_percent():
    print("decoder: outputs 10.1 % and 9.9 % from their rails", flush=True)
    assert decoder.output_error_pct(0.899 * VDD, True, VDD) == pytest.approx(10.1)
    assert decoder.output_error_pct(0.901 * VDD, True, VDD) == pytest.approx(9.9)
    assert decoder.output_error_pct(0.101 * VDD, False, VDD) == pytest.approx(10.1)
    for level in (math.nan, math.inf, None):
        with pytest.raises(BenchError, match="not a finite number"):
            decoder.output_error_pct(level, True, VDD)


def test_worst_in_both_orders_and_on_a_tie():
    assert decoder.worst([(1.0, "a"), (3.0, "b")]) == (3.0, "b")
    assert decoder.worst([(3.0, "b"), (1.0, "a")]) == (3.0, "b")
    assert decoder.worst([(3.0, "a"), (3.0, "b")]) == (3.0, "a")
    with pytest.raises(BenchError, match="nothing"):
        decoder.worst([])


def test_judge_picks_the_worst_margin_in_both_orders():
    for first, second in ((1, 2), (2, 1)):
        print(f"decoder: 11 % off at code {first}, 3 % off at code {second}", flush=True)
        values = _ideal(SMALL)
        values[decoder.value_name(first, "t1")] = 0.89 * VDD
        values[decoder.value_name(second, "t1")] = 0.97 * VDD
        found = decoder.judge(SMALL, values, VDD)
        assert found["wrong"] == 0
        assert found["error_pct"] == pytest.approx(11.0)
        assert (found["error_code"], found["error_output"]) == (first, "t1")


def test_judge_counts_wrong_outputs():
    print("decoder: t2 at 0.4 of the swing at code 3, t3 at 0.6 at code 0", flush=True)
    values = _ideal(SMALL)
    values[decoder.value_name(3, "t2")] = 0.4 * VDD
    values[decoder.value_name(0, "t3")] = 0.6 * VDD
    found = decoder.judge(SMALL, values, VDD)
    assert found["wrong"] == 2
    assert found["error_pct"] == pytest.approx(60.0)


def test_judge_picks_the_largest_supply_in_both_orders():
    for high, low in ((0, 3), (3, 0)):
        print(f"decoder: 101 nA at code {high}, 2 nA at code {low}", flush=True)
        values = _ideal(SMALL)
        values[decoder.value_name(high, "supply")] = 101e-9
        values[decoder.value_name(low, "supply")] = 2e-9
        figures = decoder.figures_from(SMALL, values, VDD)
        assert figures["supply_na"] == pytest.approx(101.0)
        assert figures["supply_code"] == high
        assert figures["wrong_outputs"] == 0 and figures["margin_pct"] == 0


def test_judge_refuses_a_negative_supply():
    values = _ideal(SMALL)
    values[decoder.value_name(2, "supply")] = -1e-12
    with pytest.raises(BenchError, match="not a positive current"):
        decoder.judge(SMALL, values, VDD)


def test_loads_are_the_switch_parts_of_each_segment():
    spec = cells.reference()["decoder_complement"]
    found = decoder.loads(spec)
    parts = cells.SENSING_CELL.switch_parts()
    assert found["t1"] == [device for name, device in parts if name == "t1"]
    assert found["tb31"] == found["t31"] == [device for name, device in parts if name == "t31"]
    assert sum(len(devices) for name, devices in found.items() if not name.startswith("tb")) == \
        len([name for name, _ in parts if name != "base"])


def test_an_array_without_the_segment_fails():
    short = SwitchedSpec("short", DeviceSpec("sg13_lv_nmos", 1.0, 1.0), segments=(("base", (2.0,)), ("t1", (1.0,))),
                         rows=1, pattern="sa", switch_kind="sg13_hv_nmos", switch_length=3.0, thermometer=True)
    with pytest.raises(BenchError, match="no segment t2"):
        decoder.loads(SMALL, short)


def test_garbled_and_missing_values_fail(tmp_path, monkeypatch, capsys, netlists, signoff_inputs):
    signoff_inputs(_header(tmp_path), netlists["small"], tmp_path, vdd=VDD)
    monkeypatch.setattr(decoder, "reference_spec", lambda *arguments: SMALL)
    good = _log(_ideal(SMALL))
    for case, log in (("no output", ""), ("one value missing", good.replace("c02_t1 =", "c02_x1 =")),
                      ("a value twice", good + "c02_t1 = 1.2\n"), ("a garbled value", good.replace(
                          f"c01_t1 = {VDD:.6e}", "c01_t1 = 1.2.0")), ("a nan", good.replace(
                          f"c03_t3 = {VDD:.6e}", "c03_t3 = nan"))):
        print(f"decoder: ngspice output with {case}", flush=True)
        monkeypatch.setattr(spice, "run", lambda *arguments, log=log, **options: log)
        assert decoder.main(["small"]) == 1
        assert "decoder: error:" in capsys.readouterr().err
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: good)
    assert decoder.main(["small"]) == 0
    assert "wrong_outputs = 0" in capsys.readouterr().out


def test_missing_netlist_and_supply_fail(tmp_path, monkeypatch, capsys, netlists, signoff_inputs):
    signoff_inputs(_header(tmp_path), tmp_path / "absent.spice", tmp_path, vdd=VDD)
    assert decoder.main(["decoder"]) == 1
    assert "missing input" in capsys.readouterr().err
    signoff_inputs(_header(tmp_path), netlists["decoder"], tmp_path, vdd=VDD)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert decoder.main(["decoder"]) == 1
    assert "SIGNOFF_VDD unset" in capsys.readouterr().err


def test_cell_must_be_a_decoder(tmp_path, capsys, signoff_inputs):
    signoff_inputs(_header(tmp_path), tmp_path / "absent.spice", tmp_path, vdd=VDD)
    assert decoder.main(["divider_small"]) == 1
    assert "not a decoder" in capsys.readouterr().err


def test_failing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        decoder.simulate(SMALL, tmp_path / "absent_header.spice", tmp_path / "absent.spice", tmp_path, VDD)


def test_bench_finds_two_outputs_swapped(tmp_path, netlists):
    # Swap the ports t1 and t2 of the schematic: at code 1 both read wrong
    text = Path(netlists["small"]).read_text()
    ports = text.splitlines()[1].split()
    swapped = [{"t1": "t2", "t2": "t1"}.get(port, port) for port in ports]
    path = tmp_path / "swapped.spice"
    path.write_text(text.replace(" ".join(ports), " ".join(swapped)))
    print("decoder: small decoder with t1 and t2 swapped", flush=True)
    figures = decoder.measure(SMALL, _header(tmp_path), path, tmp_path, VDD)
    assert figures["wrong_outputs"] == 2
    assert figures["margin_pct"] == pytest.approx(100, abs=0.1)


def test_leakage_matches_a_hand_count_of_off_devices(tmp_path, netlists):
    # Hand: off branches of each gate's off network times one device's off current, ff, 85 C, 1.32 V
    spec = cells.DECODER
    header = _header(tmp_path, "ff", HOT)
    nmos_off, pmos_off = decoder.off_currents(spec, header, tmp_path / "off", VDD)
    print(f"decoder: one device off, NMOS {nmos_off * 1e9:.3f} nA, PMOS {pmos_off * 1e9:.3f} nA", flush=True)
    values = decoder.simulate(spec, header, netlists["decoder"], tmp_path / "codes", VDD)
    found = decoder.judge(spec, values, VDD)
    code = found["supply_code"]
    hand = decoder.hand_leakage(spec, code, nmos_off, pmos_off)
    print(f"decoder: code {code} draws {found['supply'] * 1e9:.2f} nA, {hand * 1e9:.2f} nA by hand", flush=True)
    assert found["wrong"] == 0
    assert 0.5 < found["supply"] / hand < 2


def test_worst_margin_matches_its_gate_alone(tmp_path, netlists):
    # Second simulation: the gate of the worst output alone, its inputs ideal at that code, with its loads
    spec = cells.DECODER
    header = _header(tmp_path, "ff", HOT)
    found = decoder.judge(spec, decoder.simulate(spec, header, netlists["decoder"], tmp_path / "codes", VDD), VDD)
    code, output = found["error_code"], found["error_output"]
    gate = next(gate for gate in spec.gates() if gate.output == output)
    inputs = {name: level > 0 for name, level in decoder.input_levels(spec, code, 1.0).items()}
    values = evaluate(spec.gates(), inputs)
    lines = [f"* {gate.kind} driving {output} alone", f".include {header.resolve()}", f"Vvdd vdd 0 {VDD}",
             "Vvss vss 0 0", f"Vswitch switch 0 {decoder.DRAIN_VOLTS}"]
    nets = {"out": output, "vdd": "vdd", "vss": "vss", **dict(zip("abc", gate.inputs))}
    for index, (kind, drain, pin, source) in enumerate(GATE_NETWORKS[gate.kind]):
        device, body = (spec.unit, "vss") if kind == "n" else (spec.pull_up, "vdd")
        drain, pin_net, source = (nets.get(net, f"inner_{net}") for net in (drain, pin, source))
        lines.append(device_line(f"M{index}", drain, pin_net, source, body, device))
    lines += [f"V{name} {name} 0 {VDD if values[name] else 0}" for name in gate.inputs]
    for index, device in enumerate(decoder.loads(spec)[output]):
        lines.append(device_line(f"L{index}", "switch", output, "switch", "vss", device))
    lines += [".control", "op", f"let level = v({output})", "print level", ".endc", ".end", ""]
    level = spice.read_values(spice.run("\n".join(lines), tmp_path / "alone", "alone"), ["level"])["level"]
    alone = decoder.output_error_pct(level, values[output], VDD)
    print(f"decoder: {output} at code {code} is {found['error_pct']:.5f} % off its rail, alone "
          f"{alone:.5f} %", flush=True)
    assert 0.5 < found["error_pct"] / alone < 2


def test_gate_leakage_table_agrees_with_the_bench_devices(tmp_path):
    spec = cells.DECODER
    table = gate_leakage.measure(0.15, [0.13, 0.29], "ff", HOT, VDD, tmp_path / "table")
    nmos_off, pmos_off = decoder.off_currents(spec, _header(tmp_path, "ff", HOT), tmp_path / "off", VDD)
    print(f"decoder: NMOS 0.15/0.13 off {table[('nmos', 0.13)]:.4f} nA, PMOS 0.15/0.29 off "
          f"{table[('pmos', 0.29)]:.4f} nA", flush=True)
    assert table[("nmos", 0.13)] == pytest.approx(nmos_off * 1e9, rel=1e-6)
    assert table[("pmos", 0.29)] == pytest.approx(pmos_off * 1e9, rel=1e-6)
    assert table[("nmos", 0.29)] > table[("nmos", 0.13)] and table[("pmos", 0.29)] < table[("pmos", 0.13)]


def test_gate_leakage_refuses_bad_input(tmp_path, monkeypatch, capsys):
    assert gate_leakage.main(["--width", "0.15", "--lengths", "0.39", "--folder", str(tmp_path)]) == 1
    assert "M1.b" in capsys.readouterr().err
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: "nmos_0 = 1e-9\npmos_1 = 1.2.3\n")
    assert gate_leakage.main(["--width", "0.15", "--lengths", "0.13", "--folder", str(tmp_path)]) == 1
    assert "gate_leakage: error:" in capsys.readouterr().err
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: "nmos_0 = -1e-9\npmos_1 = 1e-9\n")
    assert gate_leakage.main(["--width", "0.15", "--lengths", "0.13", "--folder", str(tmp_path)]) == 1
    assert "not an off current" in capsys.readouterr().err
    with pytest.raises(BenchError, match="no lengths"):
        gate_leakage.measure(0.15, [], "ff", HOT, VDD, tmp_path)
