"""Switched array bench tests"""

import math

import pytest

from jerlin import cells, kit
from jerlin.benches import spice, switched
from jerlin.benches.switched import BenchError
from jerlin.benches.spice import SpiceError
from jerlin.layout.switched import strength
from jerlin.devices import DeviceSpec
from jerlin.schematic import device_line, write_netlist

VDD = 1.2
HOT = 85

# Drain current of code 0 in the synthetic series
FIRST_AMPS = 70e-9


def _header(folder, corner="tt", temp=27):
    """Header like signoff's, thin- and thick-oxide MOS models"""

    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    path = folder / f"header_{corner}_{temp}.spice"
    path.write_text(f"* {corner}\n.lib {models / 'cornerMOSlv.lib'} mos_{corner}\n"
                    f".lib {models / 'cornerMOShv.lib'} mos_{corner}\n"
                    f".option seed=1\n.temp {temp}\n.param vdd={VDD}\n")
    return path


def _no_run(*arguments, **options):
    raise AssertionError("the bench ran ngspice before refusing its input")


def _printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def _series(steps):
    """Currents from FIRST_AMPS with the given steps in %"""

    currents = [FIRST_AMPS]
    for step in steps:
        currents.append(currents[-1] * (1 + step / 100))
    return currents


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switched")
    return {spec.name: write_netlist(spec, folder / f"{spec.name}.spice")
            for spec in (cells.SWITCHED_BINARY, cells.SWITCHED_THERMOMETER)}


def test_binary_code_levels():
    print("switched: binary code 5", flush=True)
    levels = switched.trim_levels(cells.SWITCHED_BINARY, 5, VDD)
    assert levels == {"t0": VDD, "t1": 0.0, "t2": VDD, "t3": 0.0, "t4": 0.0}


def test_thermometer_code_levels():
    print("switched: thermometer code 3", flush=True)
    levels = switched.trim_levels(cells.SWITCHED_THERMOMETER, 3, VDD)
    assert list(levels) == [f"t{index}" for index in range(1, 32)]
    assert [name for name, level in levels.items() if level == VDD] == ["t1", "t2", "t3"]
    assert all(level == 0.0 for name, level in list(levels.items())[3:])


def test_codes_outside_the_range_fail():
    for code in (-1, 32, 1.0, True):
        print(f"switched: code {code!r}", flush=True)
        with pytest.raises(BenchError, match="outside"):
            switched.trim_levels(cells.SWITCHED_BINARY, code, VDD)


def test_cell_without_32_codes_fails(monkeypatch, capsys):
    print("switched: two-bit sweep cell", flush=True)
    monkeypatch.setattr(switched.spice, "run", _no_run)
    assert switched.main(["switched_sweep_least"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("switched: error: ")
    assert "trim ports" in error


def test_geometric_series_steps():
    print("switched: geometric series of 3.0 %", flush=True)
    currents = [FIRST_AMPS * 1.03 ** code for code in range(32)]
    steps = switched.code_steps(currents)
    assert len(steps) == 31
    assert all(step == pytest.approx(3.0, abs=1e-9) for step in steps)


def test_step_extremes_in_both_orders():
    for high, low in ((2, 28), (28, 2)):
        print(f"switched: 5 % step at code {high}, 1 % at code {low}", flush=True)
        steps = [3.0] * 31
        steps[high], steps[low] = 5.0, 1.0
        largest, smallest, code = switched.step_extremes(switched.code_steps(_series(steps)))
        assert largest == pytest.approx(5.0, abs=1e-9)
        assert smallest == pytest.approx(1.0, abs=1e-9)
        assert code == high


def test_steps_just_past_the_limits():
    print("switched: a step of 3.31 % and one of -0.01 %", flush=True)
    steps = [3.0] * 31
    steps[7], steps[20] = 3.31, -0.01
    largest, smallest, code = switched.step_extremes(switched.code_steps(_series(steps)))
    assert largest == pytest.approx(3.31, abs=1e-9)
    assert largest > 3.3
    assert code == 7
    assert smallest == pytest.approx(-0.01, abs=1e-9)
    assert smallest < 0.01


def test_bad_currents_fail():
    currents = _series([3.0] * 31)
    for index, value in ((0, 0.0), (12, -1e-9), (31, math.nan)):
        print(f"switched: current {value} at code {index}", flush=True)
        bad = list(currents)
        bad[index] = value
        with pytest.raises(BenchError, match="not positive"):
            switched.code_steps(bad)
    for length in (31, 33):
        print(f"switched: {length} currents", flush=True)
        with pytest.raises(BenchError, match="expected one"):
            switched.code_steps(_series([3.0] * (length - 1)))


def test_off_share_against_the_first_segment():
    print("switched: off share against I(1) - I(0)", flush=True)
    assert switched.off_share(0.021e-9, 70e-9, 72.1e-9) == pytest.approx(1.0)

    # A share just past the 10 % row, and a segment that takes current away gives a negative share
    assert switched.off_share(0.2101e-9, 70e-9, 72.1e-9) == pytest.approx(10.005, abs=1e-3)
    assert switched.off_share(1e-12, 72.1e-9, 70e-9) < 0

    # A segment of nothing, or a value that is not a number, leaves no share
    with pytest.raises(BenchError, match="no reference"):
        switched.off_share(1e-12, 70e-9, 70e-9)
    with pytest.raises(BenchError, match="not a finite number"):
        switched.off_share(math.nan, 70e-9, 72.1e-9)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    print("switched: environment unset", flush=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert switched.main(["switched_binary"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys, signoff_inputs):
    print("switched: netlist path that does not exist", flush=True)
    signoff_inputs(_header(tmp_path), tmp_path / "absent.spice", tmp_path, vdd=VDD)
    monkeypatch.setattr(switched.spice, "run", _no_run)
    assert switched.main(["switched_thermometer", "--leakage"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("switched: error: ")
    assert "missing input" in error


def test_garbled_supply_fails(tmp_path, monkeypatch, capsys, netlists, signoff_inputs):
    signoff_inputs(_header(tmp_path), netlists["switched_binary"], tmp_path, vdd=VDD)
    monkeypatch.setattr(switched.spice, "run", _no_run)
    for vdd, says in (("1.2x", "not a number"), ("0", "not a supply"), ("", "SIGNOFF_VDD unset")):
        print(f"switched: SIGNOFF_VDD {vdd!r}", flush=True)
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
        assert switched.main(["switched_binary"]) == 1
        assert says in capsys.readouterr().err


def test_log_missing_a_current_fails():
    print("switched: log without current_17", flush=True)
    names = switched.code_names()
    log = "".join(f"{name} = {70e-9 * 1.03 ** code:.6e}\n" for code, name in enumerate(names) if code != 17)
    with pytest.raises(SpiceError, match="current_17 printed 0 times"):
        spice.read_values(log, names)


def test_binary_steps_match_unit_counts(tmp_path, capsys, netlists, signoff_inputs):
    # By hand, code 1 adds one unit to the base's 33 and code 31 gives 64 units
    print("switched: switched_binary command line at tt, 27 C", flush=True)
    signoff_inputs(_header(tmp_path), netlists["switched_binary"], tmp_path, vdd=VDD)
    assert switched.main(["switched_binary"]) == 0
    figures = _printed(capsys.readouterr().out)
    names = ["vg_mv", *(f"current_{code:02d}_na" for code in range(32)), "code15_na", "range_ratio",
             "step_max_pct", "step_min_pct", "step_max_code"]
    assert list(figures) == names
    first_step = 100 * (figures["current_01_na"] / figures["current_00_na"] - 1)
    print(f"switched: first step {first_step:.4f} % against {100 / 33:.4f} %, range {figures['range_ratio']:.4f} "
          f"against {64 / 33:.4f}", flush=True)
    assert first_step == pytest.approx(100 / 33, abs=0.15)
    assert figures["range_ratio"] == pytest.approx(64 / 33, rel=0.02)


def test_thermometer_first_step_matches_widths(tmp_path, netlists):
    # By hand, t1 adds its strength to the base's, each width times its current per square from the density table
    spec = cells.SWITCHED_THERMOMETER
    density = cells.THERMOMETER_DENSITY
    base = sum(strength(width, density) for width in spec.widths("base"))
    hand = 100 * strength(spec.widths("t1")[0], density) / base
    print("switched: switched_thermometer at tt, 27 C", flush=True)
    figures = switched.measure(spec, _header(tmp_path), netlists["switched_thermometer"], tmp_path, VDD)
    first_step = 100 * (figures["current_01_na"] / figures["current_00_na"] - 1)
    print(f"switched: first step {first_step:.4f} % against {hand:.4f} % from the widths", flush=True)
    assert first_step == pytest.approx(hand, abs=0.15)


def test_thermometer_leakage_matches_switches(tmp_path, capsys, netlists, signoff_inputs):
    spec = cells.SWITCHED_THERMOMETER
    header = _header(tmp_path, "ff", HOT)

    # Measure one switch off, 1 um wide, a stack of the switch's devices
    print(f"switched: one {spec.switch_kind} off at ff, {HOT} C", flush=True)
    single = DeviceSpec(spec.switch_kind, 1.0, spec.switch_length, stack=spec.switch_stack)
    lines = ["* one switch off", f".include {header}", device_line("off", "d", "0", "0", "0", single),
             f"Vd d 0 {switched.DRAIN_VOLTS}", ".control", "op", "let current_off = -i(Vd)", "print current_off",
             ".endc", ".end", ""]
    device = spice.read_values(spice.run("\n".join(lines), tmp_path / "device", "device"), ["current_off"])
    per_square = device["current_off"] / single.squares

    # Sum W/L over every switch part, the base's included
    squares = sum(part.squares for _, part in spec.switch_parts())
    hand = squares * per_square * 1e9

    # This compares against the switch's own subthreshold current. The sense devices below hold each
    # middle net near 0 V, so every switch sees about VGS = 0 and VDS = 0.25 V
    print(f"switched: switched_thermometer command line with --leakage at ff, {HOT} C", flush=True)
    signoff_inputs(header, netlists["switched_thermometer"], tmp_path, vdd=VDD)
    assert switched.main(["switched_thermometer", "--leakage"]) == 0
    figures = _printed(capsys.readouterr().out)
    print(f"switched: off {figures['off_pa']:.2f} pA against {hand * 1000:.2f} pA from {squares:.3f} squares "
          f"at {per_square * 1e12:.3f} pA, off share {figures['off_share_pct']:.4f} %", flush=True)
    assert list(figures) == ["vg_mv", "unit_on_na", "off_pa", "off_share_pct"]
    assert hand / 1.5 <= figures["off_pa"] / 1000 <= hand * 1.5
