"""Pair offset bench and hand mismatch tests"""

import math
import statistics

import pytest

from jerlin import cells, kit
from jerlin.benches import matching, pair
from jerlin.benches.pair import BenchError
from jerlin.benches.spice import SpiceError
from jerlin.schematic import write_netlist

SAMPLES = 40
STEP = 1.01


def _header(folder, library, seed=1, temp=27, vdd=1.2):
    """Header like signoff's, MOS models only"""

    models = kit.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    path = folder / f"header_{library}_{seed}.spice"
    path.write_text(f"* {library} seed {seed}\n.lib {models} {library}\n.option seed={seed}\n.temp {temp}\n"
                    f".param vdd={vdd}\n")
    return path


def _no_run(*arguments, **options):
    raise AssertionError("the bench ran ngspice before refusing its input")


@pytest.fixture(scope="module")
def reference_netlist(tmp_path_factory):
    return write_netlist(cells.PAIR_REFERENCE, tmp_path_factory.mktemp("pair") / "pair_reference.spice")


@pytest.fixture(scope="module")
def gm_over_id(tmp_path_factory, reference_netlist):
    """gm/Id of one side from a 1 % current step, mismatch off"""

    folder = tmp_path_factory.mktemp("gm")
    header = _header(folder, "mos_tt")
    current = pair.DEFAULT_CURRENT
    print("pair: stepping the current of side a by 1 % at tt", flush=True)
    step = pair.measure(cells.PAIR_REFERENCE, header, reference_netlist, folder, STEP * current, current)
    return math.log(STEP) / (step["offset_mv"] / 1000)


def test_current_limits():
    print("pair: currents at and past the limits", flush=True)
    assert pair.check_current(10e-6) == 10e-6
    assert pair.check_current(1e-12) == 1e-12
    for value in (10.001e-6, 0.0, -0.4e-6, math.nan, math.inf, "0.4u", True):
        with pytest.raises(BenchError):
            pair.check_current(value)


def test_cell_must_be_a_known_pair():
    print("pair: unknown cell and a mirror refused", flush=True)
    assert pair.pair_spec("pair_large") is cells.PAIR_LARGE
    with pytest.raises(BenchError, match="unknown cell"):
        pair.pair_spec("pair_nothing")
    with pytest.raises(BenchError, match="not a pair"):
        pair.pair_spec("mirror_nmos")


def test_main_refuses_before_any_run(tmp_path, monkeypatch, capsys, signoff_inputs):
    signoff_inputs(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    monkeypatch.setattr(pair.spice, "run", _no_run)
    for argv, says in ((["pair_reference", "--current", "10.001e-6"], "outside"),
                       (["pair_reference", "--current", "0"], "outside"),
                       (["pair_reference", "--current=-1e-7"], "outside"),
                       (["pair_reference", "--current", "nan"], "not a finite"),
                       (["nothing"], "unknown cell"),
                       (["mirror_output"], "not a pair")):
        print(f"pair: {' '.join(argv)}", flush=True)
        assert pair.main(argv) == 1
        error = capsys.readouterr().err
        assert error.startswith(f"{pair.NAME}: error: ")
        assert says in error


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    print("pair: environment unset", flush=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert pair.main(["pair_reference"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_missing_header_or_netlist_fails(tmp_path, capsys, reference_netlist, signoff_inputs):
    header = _header(tmp_path, "mos_tt")
    for missing_header, missing_netlist in ((True, False), (False, True)):
        print(f"pair: header missing {missing_header}, netlist missing {missing_netlist}", flush=True)
        signoff_inputs(tmp_path / "absent.spice" if missing_header else header,
                       tmp_path / "absent.spice" if missing_netlist else reference_netlist, tmp_path)
        assert pair.main(["pair_reference"]) == 1
        assert "missing input" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, monkeypatch, capsys, reference_netlist, signoff_inputs):
    header = _header(tmp_path, "mos_tt")
    signoff_inputs(header, reference_netlist, tmp_path)
    for log, says in (("offset_mv = 0.12x\nvgs_mv = 375\n", "not a number"),
                      ("offset_mv = nan\nvgs_mv = 375\n", "not a finite"),
                      ("vgs_mv = 375\n", "0 times")):
        print(f"pair: log {log!r}", flush=True)
        monkeypatch.setattr(pair.spice, "run", lambda *arguments, log=log, **options: log)
        with pytest.raises(SpiceError, match=says):
            pair.measure(cells.PAIR_REFERENCE, header, reference_netlist, tmp_path)
        assert pair.main(["pair_reference"]) == 1
        assert f"{pair.NAME}: error: " in capsys.readouterr().err


def test_failing_deck_fails(tmp_path, capsys, signoff_inputs):
    print("pair: netlist without the subcircuit", flush=True)
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no subcircuit here\n")
    signoff_inputs(_header(tmp_path, "mos_tt"), netlist, tmp_path)
    with pytest.raises(SpiceError):
        pair.measure(cells.PAIR_REFERENCE, _header(tmp_path, "mos_tt"), netlist, tmp_path)
    assert pair.main(["pair_reference"]) == 1
    assert f"{pair.NAME}: error: " in capsys.readouterr().err


def test_bench_prints_its_figures(tmp_path, capsys, reference_netlist, signoff_inputs):
    print("pair: command line at tt, mismatch off", flush=True)
    signoff_inputs(_header(tmp_path, "mos_tt"), reference_netlist, tmp_path)
    assert pair.main(["pair_reference"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"offset_mv", "vgs_mv"}
    assert printed["offset_mv"] == "0"
    assert 100 < float(printed["vgs_mv"]) < 900


def test_swapped_currents_swap_the_sign(tmp_path, reference_netlist, gm_over_id):
    print(f"pair: gm/Id {gm_over_id:.3f} 1/V, swapping the step to side b", flush=True)
    header = _header(tmp_path, "mos_tt")
    current = pair.DEFAULT_CURRENT
    swapped = pair.measure(cells.PAIR_REFERENCE, header, reference_netlist, tmp_path, current, STEP * current)
    assert swapped["offset_mv"] < 0
    assert swapped["offset_mv"] == pytest.approx(-math.log(STEP) / gm_over_id * 1000, rel=0.01)

    # Strong to weak inversion spans about 3 to 30 per V, so a volt to millivolt slip shows here
    assert 3 < gm_over_id < 30


def test_pmos_offset_is_source_gate(tmp_path):
    print("pair: PMOS pair with side a carrying 1 % more", flush=True)
    spec = cells.reference()["pair_sweep_pmos_row"]
    netlist = write_netlist(spec, tmp_path / f"{spec.name}.spice")
    header = _header(tmp_path, "mos_tt")
    current = pair.DEFAULT_CURRENT
    figures = pair.measure(spec, header, netlist, tmp_path, STEP * current, current)
    swapped = pair.measure(spec, header, netlist, tmp_path, current, STEP * current)
    assert figures["offset_mv"] > 0
    assert swapped["offset_mv"] == pytest.approx(-figures["offset_mv"], rel=0.01)
    assert 100 < figures["vgs_mv"] < 1100


def test_mismatch_parameters_of_the_kit():
    print("pair: hand sigma of pair_reference", flush=True)
    unit = cells.REFERENCE_UNIT
    area = 0.3 * 19.0
    assert matching.vt_sigma_mv(unit, 4) == pytest.approx(1000 * 0.0039 / math.sqrt(area) / 2)
    assert matching.factor_sigma(unit, 4) == pytest.approx(0.005 / math.sqrt(area) / 2)
    assert matching.width_sigma(unit, 4) == pytest.approx(4e-9 / 0.3e-6 / 2)
    assert matching.length_sigma(unit, 4) == pytest.approx(2e-9 / 19e-6 / 2)
    assert matching.parameter("sg13_lv_pmos", "delvto") == pytest.approx(0.0022)

    # Variance falls with the unit count
    large = matching.offset_sigma_mv(cells.PAIR_LARGE, 10.0)
    scale = math.sqrt(cells.PAIR_REFERENCE.units / cells.PAIR_LARGE.units)
    assert cells.PAIR_LARGE.units != cells.PAIR_REFERENCE.units
    assert large == pytest.approx(matching.offset_sigma_mv(cells.PAIR_REFERENCE, 10.0) * scale)


def test_mismatch_parameters_that_cannot_be_read(tmp_path, monkeypatch):
    print("pair: missing file, parameter and number", flush=True)
    with pytest.raises(matching.MatchingError, match="missing"):
        matching.read_parameters(tmp_path / "absent.lib")
    library = tmp_path / "mismatch.lib"
    library.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039x\n.param sg13g2_lv_nmos_factuo_mm = 0.005\n")
    found = matching.read_parameters(library)
    monkeypatch.setattr(matching, "kit_parameters", lambda kit_name=kit.KIT: (library, found))
    with pytest.raises(matching.MatchingError, match="not a number"):
        matching.parameter("sg13_lv_nmos", "delvto")
    with pytest.raises(matching.MatchingError, match="has no sg13g2_lv_nmos_dw_mm"):
        matching.parameter("sg13_lv_nmos", "dw")
    assert matching.parameter("sg13_lv_nmos", "factuo") == 0.005
    with pytest.raises(matching.MatchingError, match="no mismatch parameters"):
        matching.parameter("sg13_hv_nmos", "dw")
    with pytest.raises(matching.MatchingError, match="gm/Id"):
        matching.offset_sigma_mv(cells.PAIR_REFERENCE, 0)


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        matching.parameter("sg13_lv_nmos", "delvto", kit_name="nokit")


def test_offset_sigma_matches_hand(tmp_path, reference_netlist, gm_over_id):
    hand = matching.offset_sigma_mv(cells.PAIR_REFERENCE, gm_over_id)
    offsets = []
    for seed in range(1, SAMPLES + 1):
        folder = tmp_path / f"sample_{seed}"
        folder.mkdir()
        header = _header(folder, "mos_tt_mismatch", seed)
        offsets.append(pair.measure(cells.PAIR_REFERENCE, header, reference_netlist, folder)["offset_mv"])
    sigma = statistics.stdev(offsets)
    mean = statistics.mean(offsets)
    print(f"pair: {SAMPLES} samples sigma {sigma:.3f} mV mean {mean:.3f} mV, hand sigma {hand:.3f} mV "
          f"at gm/Id {gm_over_id:.2f} 1/V", flush=True)

    # Every sample differs, or the seed did not reach the models
    assert len(set(offsets)) == SAMPLES
    assert sigma == pytest.approx(hand, rel=0.35)
    assert abs(mean) < 3 * sigma / math.sqrt(SAMPLES)
