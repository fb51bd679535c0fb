"""Mirror ratio bench tests"""

import math

import pytest

from jerlin import cells, kit
from jerlin.benches import mirror, spice
from jerlin.benches.mirror import BenchError
from jerlin.benches.spice import SpiceError
from jerlin.schematic import write_netlist

# Hot low-supply corner of the compliance check
HOT = 85
LOW_VDD = 1.08
KNEE_CURRENT = 1e-6
KNEE_STEP = 0.002

# Source-drain voltage at which a device counts as saturated
SATURATED_VOLTS = 0.6


def _header(folder, library="mos_tt", temp=27, vdd=1.2):
    """Header like signoff's, MOS models only"""

    models = kit.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    path = folder / f"header_{library}_{temp}_{vdd}.spice"
    path.write_text(f"* {library}\n.lib {models} {library}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def _no_run(*arguments, **options):
    raise AssertionError("the bench ran ngspice before refusing its input")


def _printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    return {spec.name: write_netlist(spec, folder / f"{spec.name}.spice")
            for spec in (cells.MIRROR_OUTPUT, cells.MIRROR_NMOS)}


def test_current_limits():
    print("mirror: currents at and past the limits", flush=True)
    assert mirror.check_current(10e-6) == 10e-6
    assert mirror.check_currents([0.1e-6, 10e-6]) == [0.1e-6, 10e-6]
    for value in (10.001e-6, 0.0, -1e-6, math.nan, math.inf, "1u"):
        with pytest.raises(BenchError):
            mirror.check_current(value)
    for values in ([], [1e-6, 1e-6], [2e-6, 1e-6]):
        with pytest.raises(BenchError):
            mirror.check_currents(values)


def test_output_limits():
    print("mirror: output levels at and past the limits", flush=True)
    assert mirror.check_output(1.199, 1.2) == 1.199
    assert mirror.check_output(3.0) == 3.0
    for value, vdd in ((1.2, 1.2), (1.3, 1.2), (0.0, 1.2), (-0.1, None), (math.nan, None)):
        with pytest.raises(BenchError):
            mirror.check_output(value, vdd)


def test_worst_error_in_both_orders():
    print("mirror: worst pick of unequal errors", flush=True)
    for errors, worst in (([0.5, -3.0, 2.0], -3.0), ([-0.5, 3.0, -2.0], 3.0)):
        assert mirror.worst_error(errors) == worst
        assert mirror.worst_error(list(reversed(errors))) == worst
    with pytest.raises(BenchError):
        mirror.worst_error([])


def test_compliance_only_on_cascoded_pmos():
    print("mirror: compliance refused on NMOS and uncascoded mirrors", flush=True)
    assert mirror.check_compliance(cells.MIRROR_OUTPUT, 0.45) == 0.45
    with pytest.raises(BenchError, match="PMOS"):
        mirror.check_compliance(cells.MIRROR_NMOS, 0.45)
    with pytest.raises(BenchError, match="PMOS"):
        mirror.check_compliance(cells.reference()["mirror_sweep_nmos_odd"], 0.45)
    with pytest.raises(BenchError, match="no cascode"):
        mirror.check_compliance(cells.reference()["mirror_sweep_pmos_wide"], 0.45)


def test_main_refuses_before_any_run(tmp_path, monkeypatch, capsys, signoff_inputs):
    signoff_inputs(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, vdd=1.2)
    monkeypatch.setattr(mirror.spice, "run", _no_run)
    for argv, says in ((["mirror_nmos", "--currents", "1e-6", "10.001e-6"], "outside"),
                       (["mirror_nmos", "--currents", "0"], "outside"),
                       (["mirror_nmos", "--currents=-1e-6"], "outside"),
                       (["mirror_nmos", "--currents", "2e-6", "1e-6"], "do not rise"),
                       (["mirror_nmos", "--currents", "1e-6", "--output", "1.2"], "outside"),
                       (["mirror_nmos", "--currents", "1e-6", "--output", "0"], "outside"),
                       (["mirror_sweep_pmos_wide", "--currents", "1e-6", "--compliance"], "no cascode"),
                       (["mirror_sweep_nmos_odd", "--currents", "1e-6", "--compliance"], "PMOS"),
                       (["mirror_nmos", "--currents", "1e-6", "--cascode-offset", "0.501"], "outside"),
                       (["mirror_nmos", "--currents", "1e-6", "--cascode-offset", "0"], "outside"),
                       (["nothing", "--currents", "1e-6"], "unknown cell"),
                       (["pair_reference", "--currents", "1e-6"], "not a mirror")):
        print(f"mirror: {' '.join(argv)}", flush=True)
        assert mirror.main(argv) == 1
        error = capsys.readouterr().err
        assert error.startswith(f"{mirror.NAME}: error: ")
        assert says in error

    # Refuse a garbled supply and one too low for the compliance levels
    for vdd, says in (("1.2x", "not a number"), ("0.8", "not above")):
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
        assert mirror.main(["mirror_output", "--currents", "1e-6", "--output", "0.3", "--compliance"]) == 1
        assert says in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    print("mirror: environment unset", flush=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert mirror.main(["mirror_nmos", "--currents", "1e-6"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_missing_header_or_netlist_fails(tmp_path, capsys, netlists, signoff_inputs):
    header = _header(tmp_path)
    for missing_header, missing_netlist in ((True, False), (False, True)):
        print(f"mirror: header missing {missing_header}, netlist missing {missing_netlist}", flush=True)
        signoff_inputs(tmp_path / "absent.spice" if missing_header else header,
                       tmp_path / "absent.spice" if missing_netlist else netlists["mirror_nmos"], tmp_path, vdd=1.2)
        assert mirror.main(["mirror_nmos", "--currents", "1e-6"]) == 1
        assert "missing input" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, monkeypatch, capsys, netlists, signoff_inputs):
    header = _header(tmp_path)
    signoff_inputs(header, netlists["mirror_nmos"], tmp_path, vdd=1.2)
    for log, says in (("ratio_1 = 4.01\nratio_2 = 3.9.9\n", "not a number"),
                      ("ratio_1 = 4.01\nratio_2 = inf\n", "not a finite"),
                      ("ratio_1 = 4.01\n", "0 times")):
        print(f"mirror: log {log!r}", flush=True)
        monkeypatch.setattr(mirror.spice, "run", lambda *arguments, log=log, **options: log)
        with pytest.raises(SpiceError, match=says):
            mirror.measure(cells.MIRROR_NMOS, header, netlists["mirror_nmos"], tmp_path, [1e-6, 2e-6])
        assert mirror.main(["mirror_nmos", "--currents", "1e-6", "2e-6"]) == 1
        assert f"{mirror.NAME}: error: " in capsys.readouterr().err


def test_failing_deck_fails(tmp_path, capsys, signoff_inputs):
    print("mirror: netlist without the subcircuit", flush=True)
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no subcircuit here\n")
    header = _header(tmp_path)
    signoff_inputs(header, netlist, tmp_path, vdd=1.2)
    with pytest.raises(SpiceError):
        mirror.measure(cells.MIRROR_OUTPUT, header, netlist, tmp_path, [1e-6])
    assert mirror.main(["mirror_output", "--currents", "1e-6", "--compliance"]) == 1
    assert f"{mirror.NAME}: error: " in capsys.readouterr().err


def test_nmos_ratio_is_four(tmp_path, netlists):
    print("mirror: mirror_nmos at 100 and 250 nA, tt, mismatch off", flush=True)
    figures = mirror.measure(cells.MIRROR_NMOS, _header(tmp_path), netlists["mirror_nmos"], tmp_path,
                             [1e-7, 2.5e-7], offset=0.2)
    print(f"mirror: {figures}", flush=True)
    assert figures["error_low_pct"] == pytest.approx(0, abs=2)
    assert figures["error_high_pct"] == pytest.approx(0, abs=2)


def test_output_ratio_is_one(tmp_path, capsys, netlists, signoff_inputs):
    print("mirror: mirror_output command line at 0.4 and 1 uA, tt, mismatch off", flush=True)
    signoff_inputs(_header(tmp_path), netlists["mirror_output"], tmp_path, vdd=1.2)
    assert mirror.main(["mirror_output", "--currents", "0.4e-6", "1e-6", "--compliance"]) == 0
    figures = _printed(capsys.readouterr().out)
    print(f"mirror: {figures}", flush=True)
    assert set(figures) == {"error_low_pct", "error_high_pct", "ratio_error_pct", "compliance_change_pct"}
    for name in ("error_low_pct", "error_high_pct", "ratio_error_pct"):
        assert figures[name] == pytest.approx(0, abs=1)
    assert figures["error_low_pct"] != figures["error_high_pct"]
    assert abs(figures["ratio_error_pct"]) == max(abs(figures["error_low_pct"]), abs(figures["error_high_pct"]))


def _device_sweep(folder, header, spec, gate, source, name):
    """Source-drain voltage and current of one device of the mirror's output side, drain swept down from source"""

    unit = spec.unit
    lines = [f"* one {spec.name} output device", f".include {header}", "Vdd vdd 0 {vdd}"]
    for index in range(spec.output_units):
        lines.append(f"X{index + 1} d g s vdd {unit.kind} w={unit.width * unit.fingers:g}u l={unit.length:g}u "
                     f"ng={unit.fingers}")
    lines += [f"Vs s 0 {source:.9g}", f"Vg g 0 {gate:.9g}", f"Vd d 0 {source:.9g}", ".control",
              f"dc Vd {source:.6f} {source - SATURATED_VOLTS:.6f} -0.0005", "let drop = v(s) - v(d)",
              "let current = i(Vd)", f"wrdata {name}.txt drop current", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, name)
    return [(row[1], row[3]) for row in spice.read_columns(folder / f"{name}.txt", 4)]


def _first_drop(rows, current):
    """Least source-drain voltage at which the device carries current"""

    for drop, carried in rows:
        if carried >= current:
            return drop
    raise AssertionError(f"the device never reaches {current:g} A")


def test_compliance_knee_matches_hand(tmp_path, netlists):
    spec = cells.MIRROR_OUTPUT
    header = _header(tmp_path, temp=HOT, vdd=LOW_VDD)
    netlist = netlists["mirror_output"]

    # Sweep the output up from the compliance floor
    print(f"mirror: sweeping mirror_output's output at {HOT} C, vdd {LOW_VDD} V", flush=True)
    lines = mirror.circuit_lines(spec, header, netlist, KNEE_CURRENT, mirror.COMPLIANCE_FLOOR)
    ratio = mirror.ratio_expression(spec, KNEE_CURRENT)
    lines += [".control", "op", "let mid_out = v(xdut.mid_out)", "let cas_v = v(cas)", "let in_v = v(in)",
              f"let ratio_floor = {ratio}", "print mid_out cas_v in_v ratio_floor",
              f"dc Vout {mirror.COMPLIANCE_FLOOR} {LOW_VDD} {KNEE_STEP}", f"let ratio = {ratio}",
              "wrdata sweep.txt ratio", ".endc", ".end", ""]
    bias = spice.read_values(spice.run("\n".join(lines), tmp_path, "sweep"),
                             ["mid_out", "cas_v", "in_v", "ratio_floor"])
    sweep = spice.read_columns(tmp_path / "sweep.txt", 2)
    inside = [output for output, value in sweep if abs(value / bias["ratio_floor"] - 1) <= 0.01]
    knee = next(output for (output, _), (_, after) in zip(sweep, sweep[1:])
                if abs(after / bias["ratio_floor"] - 1) > 0.01)
    assert knee == max(inside)

    # Find where the cascode alone leaves saturation
    current = KNEE_CURRENT * bias["ratio_floor"]
    cascode = _device_sweep(tmp_path, header, spec, bias["cas_v"], bias["mid_out"], "cascode")
    saturation = _first_drop(cascode, 0.98 * cascode[-1][1])
    cascode_edge = bias["mid_out"] - saturation

    # Find the stack's knee, where the mirror device gives up 1 % and the cascode still passes it
    mirror_device = _device_sweep(tmp_path, header, spec, bias["in_v"], LOW_VDD, "mirror_device")
    mirror_drop = _first_drop(mirror_device, 0.99 * current)
    middle = LOW_VDD - mirror_drop
    stacked = _device_sweep(tmp_path, header, spec, bias["cas_v"], middle, "stacked")
    hand = middle - _first_drop(stacked, 0.99 * current)
    print(f"mirror: knee {knee:.3f} V, stack hand {hand:.3f} V; cascode alone leaves saturation at "
          f"{cascode_edge:.3f} V (V(mid_out) {bias['mid_out']:.3f} V less {saturation * 1000:.0f} mV)", flush=True)
    assert knee == pytest.approx(hand, abs=0.06)

    # The mirror device's own headroom carries the ratio past the cascode's edge
    assert cascode_edge < knee

    # Check the bench's figure below the knee and past it
    figures = mirror.measure(spec, header, netlist, tmp_path, [KNEE_CURRENT], headroom=mirror.COMPLIANCE_HEADROOM)
    print(f"mirror: compliance_change_pct {figures['compliance_change_pct']:.4f} at vdd - 0.45 V", flush=True)
    assert LOW_VDD - mirror.COMPLIANCE_HEADROOM < knee
    assert abs(figures["compliance_change_pct"]) < 0.25
    past = mirror.measure(spec, header, netlist, tmp_path, [KNEE_CURRENT], headroom=LOW_VDD - knee - 0.05)
    print(f"mirror: compliance_change_pct {past['compliance_change_pct']:.3f} at {knee + 0.05:.3f} V", flush=True)
    assert past["compliance_change_pct"] < -1
