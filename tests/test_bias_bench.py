"""Array bias bench and ngspice helper tests"""

import math

import pytest

from jerlin import cells, kit
from jerlin.devices import DeviceSpec
from jerlin.benches import bias as bias_bench
from jerlin.benches import spice
from jerlin.benches.bias import BenchError, gate_for_density
from jerlin.schematic import write_netlist
from jerlin.benches.spice import SpiceError

SLOPE_VOLTS = 1.35 * 0.02585
LEAK_AMPS = 1e-12


def _sweep(start=0.0, stop=0.6, step=0.01):
    points = int(round((stop - start) / step)) + 1
    return [(start + index * step, LEAK_AMPS * math.exp((start + index * step) / SLOPE_VOLTS))
            for index in range(points)]


def test_gate_matches_hand_calculation():
    # Hand: I = I0 exp(V / (n UT)), so V = n UT ln(22.5 nA x 0.1 / I0)
    expected = SLOPE_VOLTS * math.log(22.5e-9 * 0.1 / LEAK_AMPS)
    found = gate_for_density(_sweep(), 0.1, 22.5)
    assert found == pytest.approx(expected, abs=1e-5)


def test_gate_takes_the_first_crossing():
    rows = [(0.0, 1e-9), (0.1, 3e-9), (0.2, 1e-9), (0.3, 3e-9)]
    assert gate_for_density(rows, 1.0, 2.0) < 0.1
    assert gate_for_density(list(reversed(rows)), 1.0, 2.0) == pytest.approx(0.2 - 0.1 * math.log(2) / math.log(3))


def test_gate_below_zero_is_found():
    # Hand: the crossing of the exponential sweep moved 0.1 V down lies 0.1 V lower
    rows = [(gate - 0.3, current) for gate, current in _sweep(stop=0.9)]
    expected = SLOPE_VOLTS * math.log(22.5e-9 * 0.1 / LEAK_AMPS) - 0.3
    assert expected < 0
    assert gate_for_density(rows, 0.1, 22.5) == pytest.approx(expected, abs=1e-5)


def test_search_reaches_below_zero_volts(tmp_path):
    # At ff and 85 C a low density needs a negative gate; a second run at that gate gives the density back
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    header = tmp_path / "header.spice"
    header.write_text(f"* ff, 85 C, no mismatch\n.lib {models} mos_ff\n.temp 85\n")
    unit = DeviceSpec("sg13_lv_nmos", 1.0, 15.0)
    print("searching the gate for 5 nA per square at ff and 85 C")
    gate = bias_bench.search_gate(header, unit, tmp_path / "search", target_na=5.0)
    print(f"gate {gate * 1000:.2f} mV")
    assert bias_bench.SWEEP_VOLTS[0] < gate < 0
    deck = "\n".join(["* one device at the found gate", f".include {header}",
                      f"Xm d g 0 0 sg13_lv_nmos w=1u l=15u ng=1", f"Vd d 0 {bias_bench.DRAIN_VOLTS}",
                      f"Vg g 0 {gate:.6f}", ".control", "op", "let density = -i(Vd) * 15 * 1e9",
                      "print density", ".endc", ".end", ""])
    log = spice.run(deck, tmp_path / "check", "check")
    assert spice.read_values(log, ["density"])["density"] == pytest.approx(5.0, rel=0.01)


def test_gate_outside_the_sweep_fails():
    with pytest.raises(BenchError, match="never crosses"):
        gate_for_density(_sweep(stop=0.1), 0.1, 22.5)


def test_negative_current_fails():
    with pytest.raises(BenchError, match="not positive"):
        gate_for_density([(0.0, 1e-9), (0.1, -1e-9)], 1.0, 2.0)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1e-9\n 0.1 1.2e-9x\n")
    with pytest.raises(SpiceError, match="can't read"):
        spice.read_columns(path, 2)
    path.write_text(" 0.0 1e-9 3\n")
    with pytest.raises(SpiceError, match="3 columns"):
        spice.read_columns(path, 2)
    path.write_text("\n")
    with pytest.raises(SpiceError, match="no data"):
        spice.read_columns(path, 2)


def test_missing_data_fails(tmp_path):
    with pytest.raises(SpiceError, match="no data file"):
        spice.read_columns(tmp_path / "absent.txt", 2)


def test_printed_values_are_read_once():
    log = "current_d_a = 1.5e-09\nnoise\ncurrent_d_b = 2e-09\n"
    assert spice.read_values(log, ["current_d_a", "current_d_b"]) == {"current_d_a": 1.5e-9, "current_d_b": 2e-9}
    with pytest.raises(SpiceError, match="0 times"):
        spice.read_values(log, ["current_d_c"])
    with pytest.raises(SpiceError, match="2 times"):
        spice.read_values(log + "current_d_a = 1e-9\n", ["current_d_a"])
    with pytest.raises(SpiceError, match="not a number"):
        spice.read_values("current_d_a = nan(x)\n", ["current_d_a"])
    for text in ("nan", "inf", "-inf"):
        with pytest.raises(SpiceError, match="not a finite number"):
            spice.read_values(f"current_d_a = {text}\n", ["current_d_a"])


def test_failing_deck_fails(tmp_path):
    deck = "* broken\nX1 a b nothing_here\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, "broken")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run("* empty\n.end\n", tmp_path, "empty")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        spice.run("* empty\n.end\n", tmp_path, "empty", kit_name="nokit")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bias_bench.main(["sense_array", "--unit-segment", "t0"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_bench_refuses_a_segment_of_several_units(tmp_path):
    with pytest.raises(BenchError, match="not a single unit"):
        bias_bench.measure(cells.SENSE_ARRAY, "t1", "header", "netlist", "netlist", tmp_path)


def test_array_current_matches_unit_search(tmp_path):
    # A second simulation: the whole array at the searched gate carries 22.5 nA per square
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt, no mismatch\n.lib {models} mos_tt\n.temp 27\n")
    netlist = write_netlist(cells.SENSE_ARRAY, tmp_path / "sense_array.spice")
    print("simulating the sense array schematic at tt")
    figures = bias_bench.measure(cells.SENSE_ARRAY, "t0", header, netlist, netlist, tmp_path)
    assert figures["density_na"] == pytest.approx(22.5, rel=0.01)
    assert figures["unit_na"] == pytest.approx(22.5 * 2.4 / 24, rel=0.01)
    assert figures["density_error_pct"] == pytest.approx(0, abs=1e-6)
    assert 0 < figures["vg_mv"] < 400
