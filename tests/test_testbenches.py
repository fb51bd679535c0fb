"""xschem testbenches of the sensor"""

import os
import subprocess
from pathlib import Path

import pytest

from jerlin import kit, netlist
from jerlin.benches import spice, tsense

ROOT = Path(__file__).resolve().parent.parent
TESTBENCHES = ROOT / "xschem" / "tb"
RCFILE = ROOT / "xschem" / "xschemrc"
NAMES = ("dc_tsense_op", "dc_tsense_supply")
XSCHEM_TIMEOUT = 120

# Isense / Iref at tt, 27 C is about 0.23 at code 15, and about 0.15 and 0.38 at codes 0 and 31
RATIO_BAND = (0.15, 0.35)

# Agreement with the sensor's bench deck: relative for the ratio, in percentage points for its change
RATIO_AGREEMENT = 1e-4
CHANGE_AGREEMENT = 0.005


class XschemBenchError(AssertionError):
    """A testbench that xschem can't netlist, or whose run fails or prints what the reader refuses"""


def netlist_testbench(name, folder):
    """xschem's netlist of a testbench, written in folder beside the sensor's netlist that it includes"""

    schematic = TESTBENCHES / f"{name}.sch"
    if not schematic.is_file():
        raise XschemBenchError(f"missing testbench {schematic}")

    # Drop an earlier netlist, so that a run that writes none leaves none
    path = Path(folder) / f"{name}.spice"
    path.unlink(missing_ok=True)

    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "-o", str(folder), str(schematic)]
    run = subprocess.run(command, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    if run.returncode != 0 or not path.is_file():
        raise XschemBenchError(f"xschem wrote no netlist of {schematic} (exit {run.returncode}):\n{run.stderr[-2000:]}")
    text = path.read_text()
    if "IS MISSING" in text:
        raise XschemBenchError(f"xschem marks a symbol of {schematic} as missing")
    return path


def run_testbench(path):
    """ngspice's log of a testbench netlist, one thread, without any .spiceinit"""

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-n", "-b", path.name], cwd=path.parent, env=environment,
                         capture_output=True, text=True, timeout=spice.TIMEOUT)
    log = run.stdout + run.stderr
    (path.parent / f"{path.stem}.out").write_text(log)
    if run.returncode != 0:
        raise XschemBenchError(f"{path}: ngspice exit {run.returncode}")
    return log


def read_figures(log, names, band=RATIO_BAND):
    """Figures printed under names in a log with no error, each ratio_* inside band"""

    found = spice.ERROR_PATTERN.search(log)
    if found:
        raise XschemBenchError(f"ngspice says {found.group(0).strip()!r}")
    values = spice.read_values(log, names)
    for name, value in values.items():
        if name.startswith("ratio") and not band[0] <= value <= band[1]:
            raise XschemBenchError(f"{name} = {value:g} is outside {band[0]:g} to {band[1]:g}")
    return values


def instance_ports(text):
    """Nets of the sensor's instance xdut in a testbench netlist"""

    lines = [line.split() for line in netlist.logical_lines(text) if line.lower().startswith("xdut ")]
    if len(lines) != 1:
        raise XschemBenchError(f"the netlist places xdut {len(lines)} times, expected once")
    return lines[0][1:-1]


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    """A folder with the sensor's netlist from the committed schematic"""

    folder = tmp_path_factory.mktemp("tb")
    print(f"testbenches: sensor netlist in {folder}", flush=True)
    netlist.write(out=folder)
    return folder


@pytest.fixture(scope="module")
def logs(run_folder):
    """Each testbench's log, netlisted and run once"""

    found = {}

    def log(name):
        if name not in found:
            print(f"testbenches: {name}, xschem then ngspice", flush=True)
            found[name] = run_testbench(netlist_testbench(name, run_folder))
        return found[name]

    return log


def _header(folder):
    """Header like signoff's at tt, 27 C"""

    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    lines = ["* tt 27 C",
             f".lib {models / 'cornerMOSlv.lib'} mos_tt",
             f".lib {models / 'cornerMOShv.lib'} mos_tt",
             f".lib {models / 'cornerRES.lib'} res_typ",
             ".temp 27"]
    path = folder / "header_tt.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _bench_deck(header, sensor, code, supplies):
    """The sensor's bench circuit with an op at each supply, printing ratio_N for the Nth"""

    lines = tsense.circuit(header, sensor, supplies[0], code) + [".control", tsense.OP_METHOD]
    for index, vdd in enumerate(supplies):
        lines += [*tsense.set_point(vdd, code), "op", f"let ratio_{index} = i(Visense) / i(Viref)",
                  f"let vgs1_{index} = v(xdut.vgs1)", f"let idd_{index} = -i(Vvdd)",
                  f"print ratio_{index} vgs1_{index} idd_{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


# Netlists

@pytest.mark.parametrize("name", NAMES)
def test_testbench_places_the_sensor_on_its_ports(run_folder, name):
    print(f"testbenches: {name} instance xdut against the sensor's ports", flush=True)
    text = netlist_testbench(name, run_folder).read_text()
    assert instance_ports(text) == tsense.ports_of(run_folder / "tsense.spice")
    assert f".include {run_folder.resolve()}/tsense.spice" in text


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(XschemBenchError, match="missing testbench"):
        netlist_testbench("dc_tsense_absent", tmp_path)


# Runs

def test_op_testbench_prints_a_plausible_operating_point(logs):
    values = read_figures(logs("dc_tsense_op"), ["isense", "iref", "ratio", "vgs1", "idd", "loop"])
    print(f"testbenches: dc_tsense_op ratio {values['ratio']:.6f}, VGS1 {1000 * values['vgs1']:.1f} mV, "
          f"supply {1e6 * values['idd']:.3f} uA", flush=True)
    assert values["ratio"] == pytest.approx(values["isense"] / values["iref"], rel=1e-5)
    assert values["idd"] > values["isense"] + values["iref"] > 0
    assert abs(values["loop"]) < tsense.LOOP_TOLERANCE


def test_supply_testbench_prints_a_plausible_change(logs):
    names = ["ratio_low", "ratio_high", "change", "idd_low", "idd_high", "loop_low", "loop_high"]
    values = read_figures(logs("dc_tsense_supply"), names)
    print(f"testbenches: dc_tsense_supply ratio {values['ratio_low']:.6f} to {values['ratio_high']:.6f}, "
          f"change {values['change']:+.4f} %", flush=True)
    by_hand = 100 * (values["ratio_high"] / values["ratio_low"] - 1)
    assert values["change"] == pytest.approx(by_hand, abs=1e-3)
    assert values["idd_low"] > 0 and values["idd_high"] > 0
    assert abs(values["loop_low"]) < tsense.LOOP_TOLERANCE
    assert abs(values["loop_high"]) < tsense.LOOP_TOLERANCE


def test_testbenches_against_the_bench_deck(logs, run_folder, tmp_path):
    print("testbenches: code 15 at 1.08 and 1.32 V, tt, 27 C on the sensor's bench deck", flush=True)
    deck = _bench_deck(_header(tmp_path), run_folder / "tsense.spice", 15, (tsense.LOW_VDD, tsense.HIGH_VDD))
    bench = spice.read_values(spice.run(deck, tmp_path, "bench"),
                              ["ratio_0", "vgs1_0", "idd_0", "ratio_1", "vgs1_1", "idd_1"])
    op = read_figures(logs("dc_tsense_op"), ["ratio", "vgs1", "idd"])
    supply = read_figures(logs("dc_tsense_supply"), ["ratio_low", "ratio_high", "change"])
    change = 100 * (bench["ratio_1"] / bench["ratio_0"] - 1)
    print(f"testbenches: bench deck ratio {bench['ratio_0']:.6f} to {bench['ratio_1']:.6f}, change {change:+.4f} %",
          flush=True)

    assert op["ratio"] == pytest.approx(bench["ratio_0"], rel=RATIO_AGREEMENT)
    assert op["vgs1"] == pytest.approx(bench["vgs1_0"], rel=RATIO_AGREEMENT)
    assert op["idd"] == pytest.approx(bench["idd_0"], rel=RATIO_AGREEMENT)
    assert supply["ratio_low"] == pytest.approx(bench["ratio_0"], rel=RATIO_AGREEMENT)
    assert supply["ratio_high"] == pytest.approx(bench["ratio_1"], rel=RATIO_AGREEMENT)
    assert supply["change"] == pytest.approx(change, abs=CHANGE_AGREEMENT)


# Reader

@pytest.mark.parametrize("value, good", [("0.1501", True), ("0.3499", True), ("0.1499", False), ("0.3501", False)],
                         ids=["inside low", "inside high", "past low", "past high"])
def test_ratio_just_inside_and_just_past_the_band(value, good):
    log = f"ratio = {value}\n"
    if good:
        assert read_figures(log, ["ratio"])["ratio"] == float(value)
    else:
        with pytest.raises(XschemBenchError, match="outside"):
            read_figures(log, ["ratio"])


@pytest.mark.parametrize("log, error", [
    ("Error: unknown subckt: xdut vdd vss tsense\nratio = 0.23\n", XschemBenchError),
    ("ratio = 0.23\nsimulation(s) aborted\n", XschemBenchError),
    ("isense = 1e-07\n", spice.SpiceError),
    ("ratio = 0.23\nratio = 0.24\n", spice.SpiceError),
    ("ratio = 0.2x3\n", spice.SpiceError),
    ("ratio = nan\n", spice.SpiceError),
], ids=["error line", "aborted", "no ratio", "twice", "garbled", "nan"])
def test_bad_log_is_refused(log, error):
    with pytest.raises(error):
        read_figures(log, ["ratio"])


def test_instance_line_missing_or_twice_is_refused():
    with pytest.raises(XschemBenchError, match="0 times"):
        instance_ports("Vvdd vdd 0 1.08\n")
    with pytest.raises(XschemBenchError, match="2 times"):
        instance_ports("xdut a b tsense\nxdut c d tsense\n")
