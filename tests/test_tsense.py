"""Sensor netlist, symbols and op and supply bench tests"""

import math
import re

import pytest

from jerlin import cells, kit, netlist, symbols
from jerlin.benches import common, spice, tsense
from jerlin.benches.common import BenchError

BOLTZMANN_OVER_CHARGE = 8.617333e-5


def _header(folder, temp=27, corner="tt"):
    """Header like signoff's: every model library of the kit at one corner"""

    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    resistor = {"tt": "res_typ"}[corner]
    lines = [f"* {corner} {temp:g} C",
             f".lib {models / 'cornerMOSlv.lib'} mos_{corner}",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner}",
             f".lib {models / 'cornerRES.lib'} {resistor}",
             f".lib {models / 'cornerCAP.lib'} cap_typ",
             ".option seed=1",
             f".temp {temp:g}"]
    path = folder / f"header_{corner}_{temp:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def sensor_netlist(tmp_path_factory):
    """The sensor's netlist from the committed schematic"""

    return netlist.write(out=tmp_path_factory.mktemp("xschem"))


@pytest.fixture(scope="module")
def sensor_text(sensor_netlist):
    return sensor_netlist.read_text()


def _planted(text, line):
    """The netlist with one line added to the sensor's subcircuit"""

    return text.replace(
        "xenable vdd vss en vgs1 pg casp casn tsense_enable\n",
        f"xenable vdd vss en vgs1 pg casp casn tsense_enable\n{line}\n", 1)


# Netlist

def test_netlist_holds_the_blocks_and_the_library_cells(sensor_text):
    print("netlist: blocks and cells of the sensor")
    own = netlist.check(sensor_text)
    for name in ("tsense", "tsense_reference", "tsense_mirrors", "tsense_sensing", "tsense_enable"):
        assert name in own
    for spec in cells.TSENSE_CELLS:
        assert spec.name in own


def test_netlist_ports_are_the_sensor_pins(sensor_netlist):
    assert tsense.ports_of(sensor_netlist) == list(tsense.PORTS)


@pytest.mark.parametrize("line, words", [
    ("R1 vgs1 top 1k", "ideal element"),
    ("C1 vgs1 vss 1p", "ideal element"),
    ("V1 top vss 0.4", "ideal element"),
    ("Bfix top vss v=0.4", "ideal element"),
    ("Mplain top vgs1 vss vss nmos w=1u l=1u", "ideal element"),
    ("xextra top vss sg13_lv_nmos_rf w=1u l=1u", "neither the netlist nor the kit"),
    ("xtwice vgs1 tail casp bn casps vss vss group_loop_nmos m=2", "repeat the instance"),
    (".param w=1", "control line"),
    ("%garbled", "can't read"),
], ids=["resistor", "capacitor", "source", "behavioural", "bare mos", "unknown model", "m on own", "control",
        "garbled"])
def test_planted_netlist_line_is_refused(sensor_text, line, words):
    print(f"netlist: planted {line!r}")
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.check(_planted(sensor_text, line))


def test_netlist_without_top_or_with_missing_symbol_is_refused(sensor_text):
    print("netlist: no top, and a missing symbol")
    with pytest.raises(netlist.NetlistError, match="no subcircuit tsense"):
        netlist.check(sensor_text.replace(".subckt tsense vdd", ".subckt other vdd"))
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.check(sensor_text + "* cells/absent.sym IS MISSING\n")


def test_missing_schematic_writes_nothing(tmp_path):
    print("netlist: missing schematic")
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.write(schematic=tmp_path / "absent.sch", out=tmp_path / "out")
    assert not (tmp_path / "out" / "tsense.spice").exists()


def test_netlist_command_fails_on_a_missing_schematic(tmp_path, capsys):
    print("netlist: command on a missing schematic")
    assert netlist.main(["--schematic", str(tmp_path / "absent.sch"), "--out", str(tmp_path)]) == 1
    assert "netlist: error:" in capsys.readouterr().err


# Symbols

def test_committed_symbols_are_what_the_generator_writes(tmp_path):
    print("symbols: committed against generated")
    for path in symbols.write(tmp_path):
        committed = symbols.FOLDER / path.name
        assert committed.read_text() == path.read_text(), f"{committed} is stale: run {symbols.COMMAND}"


def test_symbol_pins_follow_the_cell_ports():
    print("symbols: pin order")
    for spec in cells.TSENSE_CELLS:
        text = symbols.symbol(spec)
        assert re.findall(r"\{name=(\S+) dir=inout\}", text) == list(spec.ports)


# Bench inputs

def test_ports_are_refused_when_missing_twice_or_wrong(tmp_path, sensor_text):
    print("bench: ports of the sensor's subcircuit")
    with pytest.raises(BenchError, match="missing netlist"):
        tsense.ports_of(tmp_path / "absent.spice")
    twice = tmp_path / "twice.spice"
    twice.write_text(sensor_text + ".subckt tsense vdd vss\n.ends\n")
    with pytest.raises(BenchError, match="2 times"):
        tsense.ports_of(twice)
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(sensor_text.replace(" isense iref\n", " isense ref\n", 1))
    with pytest.raises(BenchError, match="expected"):
        tsense.ports_of(wrong)


@pytest.mark.parametrize("code", [-1, 32, True, 1.0, "5"])
def test_code_outside_the_trim_is_refused(code):
    with pytest.raises(BenchError, match="outside"):
        tsense.check_code(code)


def test_trim_levels_least_bit_first():
    assert tsense.trim_levels(0, 1.2) == {f"trim{bit}": 0.0 for bit in range(5)}
    assert tsense.trim_levels(31, 1.2) == {f"trim{bit}": 1.2 for bit in range(5)}
    assert tsense.trim_levels(5, 1.2) == {"trim0": 1.2, "trim1": 0.0, "trim2": 1.2, "trim3": 0.0, "trim4": 0.0}


def test_pin_levels():
    assert tsense.pin_volts(None, 1.08) == tsense.PIN_VOLTS
    assert tsense.pin_volts(0, 1.08) == pytest.approx(0.4)
    assert tsense.pin_volts(1, 1.08) == pytest.approx(0.63)
    with pytest.raises(BenchError, match="not 2"):
        tsense.pin_volts(2, 1.08)


@pytest.mark.parametrize("values, expected", [
    ({None: None}, None),
    ({"SIGNOFF_SENSE_PIN_HIGH": "1", "SIGNOFF_REF_PIN_HIGH": "0"}, (1, 0)),
    ({"SIGNOFF_SENSE_PIN_HIGH": "0.0", "SIGNOFF_REF_PIN_HIGH": "1.0"}, (0, 1)),
    ({"SIGNOFF_SENSE_PIN_HIGH": "1"}, "both or neither"),
    ({"SIGNOFF_SENSE_PIN_HIGH": "2", "SIGNOFF_REF_PIN_HIGH": "0"}, "not 0 or 1"),
    ({"SIGNOFF_SENSE_PIN_HIGH": "high", "SIGNOFF_REF_PIN_HIGH": "0"}, "not 0 or 1"),
], ids=["neither", "sense high", "ref high", "one only", "two", "garbled"])
def test_supply_pins_from_signoff_parameters(monkeypatch, values, expected):
    for name in tsense.SUPPLY_PARAMETERS:
        monkeypatch.delenv(name, raising=False)
    for name, value in values.items():
        if name:
            monkeypatch.setenv(name, value)
    if isinstance(expected, str):
        with pytest.raises(BenchError, match=expected):
            tsense.supply_pins()
    else:
        assert tsense.supply_pins() == (expected or (None, None))


# Bench figures

def test_least_margin_in_both_orders():
    print("bench: least margin either way round")
    assert tsense.least_margin({"a": 0.030, "b": 0.012}) == ("b", 0.012)
    assert tsense.least_margin({"b": 0.012, "a": 0.030}) == ("b", 0.012)
    assert tsense.least_margin({"a": -0.004, "b": 0.002}) == ("a", -0.004)
    assert tsense.least_margin({"a": 0.01, "b": 0.01}) == ("a", 0.01)


@pytest.mark.parametrize("margins", [{}, {"a": math.nan}, {"a": 0.01, "b": math.inf}, {"a": "0.01"}],
                         ids=["empty", "nan", "inf", "text"])
def test_garbled_margins_are_refused(margins):
    with pytest.raises(BenchError):
        tsense.least_margin(margins)


def _point(tag, isense=1e-7, iref=4e-7, idd=2e-6, loop=0.001):
    return {f"isense_{tag}": isense, f"iref_{tag}": iref, f"idd_{tag}": idd, f"loop_{tag}": loop}


def test_loop_just_inside_and_just_past_its_tolerance():
    print("bench: loop closure at 10 mV")
    tsense.check_point(_point("x", loop=0.0099), "x")
    tsense.check_point(_point("x", loop=-0.0099), "x")
    for loop in (0.0101, -0.0101):
        with pytest.raises(BenchError, match="no closed loop"):
            tsense.check_point(_point("x", loop=loop), "x")


@pytest.mark.parametrize("name", ["isense", "iref", "idd"])
def test_a_current_that_is_not_positive_is_refused(name):
    values = _point("x")
    values[f"{name}_x"] = -1e-9
    with pytest.raises(BenchError, match="the sensor is off"):
        tsense.check_point(values, "x")


def _supply_values(ratios, currents):
    """Operating points whose ratio at each code and supply is given, Iref 400 nA"""

    values = {}
    for code in tsense.SUPPLY_CODES:
        for index in range(2):
            values.update(_point(f"c{code}v{index}", isense=4e-7 * ratios[code][index], iref=4e-7,
                                 idd=currents[code][index]))
    return values


def test_supply_figures_by_hand_in_both_orders():
    print("bench: supply figures against hand figures")
    currents = {0: (1.5e-6, 1.6e-6), 15: (1.7e-6, 1.8e-6), 31: (2.0e-6, 2.1e-6)}

    # Take the largest change by magnitude, keeping its sign
    rising = _supply_values({0: (0.2, 0.201), 15: (0.25, 0.2505), 31: (0.4, 0.4)}, currents)
    assert tsense.supply_figures(rising) == pytest.approx(
        {"ratio_change_pct": 0.5, "ratio_change_signed_pct": 0.5, "ratio_change_code": 0, "idd_ua": 2.1})
    falling = _supply_values({0: (0.2, 0.2005), 15: (0.25, 0.2500), 31: (0.4, 0.396)}, currents)
    assert tsense.supply_figures(falling) == pytest.approx(
        {"ratio_change_pct": 1.0, "ratio_change_signed_pct": -1.0, "ratio_change_code": 31, "idd_ua": 2.1})

    # Take the largest supply current wherever it lies
    early = {0: (3.0e-6, 1.6e-6), 15: (1.7e-6, 1.8e-6), 31: (2.0e-6, 2.1e-6)}
    assert tsense.supply_figures(_supply_values({0: (0.2, 0.2), 15: (0.25, 0.25), 31: (0.4, 0.4)}, early))[
        "idd_ua"] == pytest.approx(3.0)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    print("bench: run outside signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert tsense.main(["op"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def _supply_log(change=None):
    """ngspice's printout of the supply bench with Iref 400 nA, Isense 100 nA, 2 uA from vdd, the loop closed"""

    lines = []
    for code in tsense.SUPPLY_CODES:
        for index in range(2):
            tag = f"c{code}v{index}"
            lines += [f"isense_{tag} = 1e-07", f"iref_{tag} = 4e-07", f"idd_{tag} = 2e-06", f"loop_{tag} = 1e-03"]
    text = "\n".join(lines) + "\n"
    return change(text) if change else text


@pytest.mark.parametrize("change, good", [
    (None, True),
    (lambda text: "", False),
    (lambda text: text.replace("iref_c15v1 = 4e-07\n", ""), False),
    (lambda text: text.replace("iref_c15v1 = 4e-07", "iref_c15v1 = nan"), False),
    (lambda text: text.replace("iref_c15v1 = 4e-07", "iref_c15v1 = 4e-07A"), False),
    (lambda text: text + "iref_c15v1 = 4e-07\n", False),
], ids=["whole", "empty", "missing", "nan", "garbled", "twice"])
def test_supply_bench_on_a_canned_log(tmp_path, monkeypatch, capsys, signoff_inputs, sensor_netlist, change, good):
    print("bench: supply figures from a canned ngspice output")
    signoff_inputs(_header(tmp_path), sensor_netlist, tmp_path)
    for name in tsense.SUPPLY_PARAMETERS:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: _supply_log(change))
    status = tsense.main(["supply"])
    captured = capsys.readouterr()
    if good:
        assert status == 0
        assert "ratio_change_pct = 0" in captured.out
        assert "idd_ua = 2" in captured.out
    else:
        assert status == 1
        assert "tsense supply: error:" in captured.err


# Simulated figures against second figures

def _branch_deck(header, sensor, code, vdd):
    """One operating point that prints the drain current of every device fed from vdd, and the margin's parts"""

    device = "@n.xdut.{}.nsg13_lv_pmos[{}]"
    feeds = {"xmirrors.xsources.xm3_1": 9, "xmirrors.xisense.xinput_1": 16, "xmirrors.xisense.xcopy_1": 1,
             "xmirrors.xisense.xload_in_1": 8, "xreference.xmbp2": 1, "xmirrors.xmbs3": 1, "xmirrors.xmbf2": 1,
             "xsensing.xmgl": 1, "xenable.xmdp4": 1}
    lines = tsense.circuit(header, sensor, vdd, code) + [".control", tsense.OP_METHOD, "op"]
    branches = " + ".join(f"{count} * abs({device.format(path, 'ids')})" for path, count in feeds.items())
    lines += [f"let idd_hand = {branches}",
              f"let iref_hand = 3 * abs({device.format('xmirrors.xsources.xm5_1', 'ids')})",
              f"let vdss_input = abs({device.format('xmirrors.xisense.xinput_1', 'vdss')})",
              "let vds_input = v(vdd) - v(xdut.xmirrors.smi)",
              "print idd_hand iref_hand vdss_input vds_input", ".endc", ".end", ""]
    return "\n".join(lines)


def test_supply_current_against_the_sum_of_branches(tmp_path, sensor_netlist, monkeypatch):
    print("bench: supply current at tt, 27 C against the branches fed from vdd")
    header = _header(tmp_path)
    figures = tsense.measure_supply(header, sensor_netlist, tmp_path, (None, None))
    log = spice.run(_branch_deck(header, sensor_netlist, 31, tsense.HIGH_VDD), tmp_path, "branches")
    values = spice.read_values(log, ["idd_hand", "iref_hand"])

    # M3, M4 and M5 carry Iref each: the iref pin's current must be M5's, the supply about 4.3 Iref
    assert 1e6 * values["idd_hand"] == pytest.approx(figures["idd_ua"], rel=0.01)
    assert 3.5 < figures["idd_ua"] / (1e6 * values["iref_hand"]) < 5.5
    assert 0 < figures["ratio_change_pct"] < 0.75


def test_headroom_against_node_voltages_and_weak_inversion(tmp_path, sensor_netlist):
    print("bench: margin of the isense mirror's input at tt, 0 C, code 31")
    header = _header(tmp_path, temp=0)
    deck = tsense.headroom_deck(header, sensor_netlist)
    log = spice.run(deck, tmp_path, "op")
    index = next(index for index, device in enumerate(tsense.WATCHED) if device.label == "isense mirror input")
    margin = spice.read_values(log, [tsense.margin_name(index, "t0c31")])[tsense.margin_name(index, "t0c31")]

    # Rebuild the margin from the drain's node voltage, and hold VDSsat near 4 kT/q
    parts = spice.read_values(spice.run(_branch_deck(header, sensor_netlist, 31, tsense.LOW_VDD), tmp_path,
                                        "branches"), ["vdss_input", "vds_input"])
    assert margin == pytest.approx(parts["vds_input"] - parts["vdss_input"], abs=1e-4)
    thermal = BOLTZMANN_OVER_CHARGE * 273.15
    assert 3 * thermal < parts["vdss_input"] < 6 * thermal
    assert margin > 0


# Point and kick figures

def test_point_figures_by_hand():
    print("bench: TCC by central difference against a hand figure")
    values = {}
    for tag, ratio in (("low", 0.25), ("mid", 0.25 * math.exp(0.0285)), ("high", 0.25 * math.exp(0.057))):
        values.update(_point(tag, isense=4e-7 * ratio, iref=4e-7, idd=1.6e-6))
    values.update({"vgs1_mid": 0.413, "tap_mid": 0.122})
    figures = tsense.point_figures(values)
    assert figures["tcc_pct_per_k"] == pytest.approx(2.85, abs=1e-9)
    assert figures["ratio"] == pytest.approx(0.25 * math.exp(0.0285))
    assert figures["vgs1_mv"] == pytest.approx(413)
    assert figures["idd_ua"] == pytest.approx(1.6)

    # Swap the ends and the TCC turns negative
    values["isense_low"], values["isense_high"] = values["isense_high"], values["isense_low"]
    assert tsense.point_figures(values)["tcc_pct_per_k"] == pytest.approx(-2.85, abs=1e-9)


@pytest.mark.parametrize("text, good", [("27", True), ("", False), ("warm", False), ("nan", False)])
def test_bench_temperature_from_signoff(monkeypatch, text, good):
    monkeypatch.setenv("SIGNOFF_TEMP", text)
    if good:
        assert common.signoff_temp() == 27
    else:
        with pytest.raises(BenchError):
            common.signoff_temp()


def _waveform(deviations):
    """Times over the kick's transient and ratios of 0.2 with the given (time, deviation) breakpoints"""

    times = [index * 1e-7 for index in range(int(tsense.KICK_STOP / 1e-7) + 1)]
    ratios = []
    for time in times:
        deviation = 0.0
        for start, stop, value in deviations:
            if start <= time < stop:
                deviation = value
        ratios.append(0.2 * (1 + deviation))
    return times, ratios


def test_kick_figures_by_hand():
    print("bench: kick settling, peak and swings on drawn waveforms")
    times, ratios = _waveform([(2e-6, 3e-6, 0.05), (3e-6, 5e-6, -0.02), (5e-6, 6e-6, 0.005)])
    figures = tsense.kick_figures(times, ratios)
    assert figures["peak_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["swings"] == 2
    assert figures["settle_us"] == pytest.approx(2.9, abs=0.11)

    # Swap the order of the excursions: the larger comes second and sets the peak and the settling
    times, ratios = _waveform([(2e-6, 3e-6, -0.02), (3e-6, 8e-6, 0.05)])
    figures = tsense.kick_figures(times, ratios)
    assert figures["peak_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["swings"] == 2
    assert figures["settle_us"] == pytest.approx(5.9, abs=0.11)

    # Stay inside the band and nothing is counted
    times, ratios = _waveform([(2e-6, 3e-6, 0.0099)])
    assert tsense.kick_figures(times, ratios) == {"settle_us": 0.0, "peak_pct": pytest.approx(0.99), "swings": 0}
    times, ratios = _waveform([(2e-6, 3e-6, 0.0101)])
    assert tsense.kick_figures(times, ratios)["swings"] == 1


@pytest.mark.parametrize("change, words", [
    (lambda times, ratios: (times[:5], ratios[:5]), "points"),
    (lambda times, ratios: (times, ratios[:-1]), "points"),
    (lambda times, ratios: (times, ratios[:-3] + [math.nan] * 3), "holds"),
    (lambda times, ratios: (times[:-100], ratios[:-100]), "stopped"),
    (lambda times, ratios: (times, ratios[:-10] + [0.25] * 10), "still"),
], ids=["short", "unequal", "nan", "stopped", "unsettled"])
def test_kick_figures_refuse_a_bad_transient(change, words):
    times, ratios = change(*_waveform([(2e-6, 3e-6, 0.05)]))
    with pytest.raises(BenchError, match=words):
        tsense.kick_figures(times, ratios)
