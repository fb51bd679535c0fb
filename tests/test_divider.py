"""rppd divider generator, bench and hand figure tests"""

import dataclasses
import hashlib
import math
import statistics

import klayout.db as db
import pytest

from jerlin import cells, kit
from jerlin.benches import divider, resistor, spice
from jerlin.benches.divider import BenchError
from jerlin.benches.resistor import ResistorError
from jerlin.benches.spice import SpiceError
from jerlin.devices import DeviceError, ResistorSpec
from jerlin.layout.divider import DividerSpec, draw_divider
from jerlin.layout.draw import LayoutError, write_gds
from jerlin.schematic import divider_netlist, write_netlist

SMALL = DividerSpec("small", ResistorSpec(0.5, 2.0), units=4, taps=(("low", 1), ("high", 3)))
SAMPLES = 40


def _with(**changes):
    return dataclasses.replace(SMALL, **changes)


def _header(folder, corner="typ", seed=1, mismatch=False, temp=27):
    """Header like signoff's, rppd models of one corner"""

    models = kit.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    library = f"res_{corner}_mismatch" if mismatch else f"res_{corner}"
    path = folder / f"header_{library}_{seed}_{temp:g}.spice"
    path.write_text(f"* {library} seed {seed}\n.lib {models} {library}\n.option seed={seed}\n.temp {temp:g}\n")
    return path


BAD_DIVIDERS = [
    ("width below Rppd.a", _with(unit=ResistorSpec(0.49, 2.0)), DeviceError, r"below the kit minimum .*Rppd\.a"),
    ("length below Rppd.e", _with(unit=ResistorSpec(0.5, 0.49)), DeviceError, r"below the kit minimum .*Rppd\.e"),
    ("width off the 5 nm grid", _with(unit=ResistorSpec(0.502, 2.0)), DeviceError, "off the 0.005 um grid"),
    ("length off Magic's grid", _with(unit=ResistorSpec(0.5, 2.005)), DeviceError, "Magic's generator"),
    ("width not a number", _with(unit=ResistorSpec(math.nan, 2.0)), DeviceError, "not a finite number"),
    ("unit not a resistor", _with(unit=cells.SENSE_UNIT), LayoutError, "ResistorSpec"),
    ("one unit", _with(units=1, taps=()), LayoutError, "units must be a whole number of 2 or more"),
    ("tap at the bottom", _with(taps=(("low", 0), ("high", 3))), LayoutError, "outside the string"),
    ("tap at the top", _with(taps=(("low", 1), ("high", 4))), LayoutError, "outside the string"),
    ("tap past the top", _with(taps=(("low", 1), ("high", 5))), LayoutError, "outside the string"),
    ("tap not whole", _with(taps=(("low", 1.5),)), LayoutError, "whole number"),
    ("taps out of order", _with(taps=(("high", 3), ("low", 1))), LayoutError, "out of order"),
    ("taps at one place", _with(taps=(("low", 2), ("high", 2))), LayoutError, "out of order"),
    ("tap names repeat", _with(taps=(("low", 1), ("low", 3))), LayoutError, "repeat"),
    ("reserved tap name", _with(taps=(("top", 1),)), LayoutError, "not one of"),
    ("tap not a pair", _with(taps=(("low",),)), LayoutError, "not a \\(name, count\\) pair"),
    ("bar space below Gat.b", _with(space=0.17), DeviceError, r"Gat\.b"),
]


@pytest.mark.parametrize("case, spec, error, words", BAD_DIVIDERS, ids=[case[0] for case in BAD_DIVIDERS])
def test_bad_divider_is_refused_and_nothing_written(refused_unbuilt, case, spec, error, words):
    refused_unbuilt(spec, error, words)


def test_edges_of_the_range_are_accepted():
    _with(unit=ResistorSpec(kit.rule("Rppd_a"), kit.rule("Rppd_e")), space=kit.rule("Gat_b")).check()
    assert SMALL.bar_space() == kit.rule("Gat_b")
    _with(taps=(("low", 1), ("high", 3))).check()
    _with(units=2, taps=(("middle", 1),)).check()
    _with(taps=()).check()


def test_netlist_has_one_instance_a_bar_in_series():
    text = divider_netlist(cells.DIVIDER_REFERENCE)
    bars = [line.split() for line in text.splitlines() if line.startswith("XR")]
    dummies = [line.split() for line in text.splitlines() if line.startswith("XD")]
    assert len(bars) == 44 and len(dummies) == 2
    assert all("m=" not in line for line in text.splitlines())
    assert bars[0][2] == "bottom" and bars[-1][1] == "top"
    assert bars[11][1] == "tap" and bars[12][2] == "tap"
    for below, above in zip(bars, bars[1:]):
        assert above[2] == below[1]
    assert all(line[1:4] == ["b", "b", "b"] for line in dummies)


def test_layout_has_every_bar_under_extblock_and_labelled_ports(tmp_path, device_cache):
    layout = draw_divider(SMALL, device_cache)
    path = write_gds(layout, tmp_path / "small.gds")
    read = db.Layout()
    read.read(str(path))
    top = read.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(read.layer(*kit.LAYERS[name]))).merged()

    bodies = region("PolyRes")
    assert bodies.count() == SMALL.units + 2
    assert (bodies - region("EXTBlock")).is_empty()
    assert (bodies - region("SalBlock")).is_empty()
    labels = {shape.text.string for layer in ("Metal1.text", "Metal2.text")
              for shape in top.shapes(read.layer(*kit.LAYERS[layer])).each(db.Shapes.STexts)}
    assert labels == set(SMALL.ports)


def test_repeated_build_gives_identical_bytes(tmp_path, device_cache):
    digests = []
    for index in range(2):
        path = write_gds(draw_divider(SMALL, device_cache), tmp_path / f"small_{index}.gds")
        digests.append(hashlib.sha256(path.read_bytes()).hexdigest())
    assert digests[0] == digests[1]


def test_worst_error_in_both_orders():
    assert divider.worst_error([0.02, -0.05]) == -0.05
    assert divider.worst_error([-0.05, 0.02]) == -0.05
    assert divider.worst_error([0.03, -0.01]) == 0.03
    with pytest.raises(BenchError, match="no tap errors"):
        divider.worst_error([])


def test_temperature_coefficient_matches_hand_and_refuses_bad_resistances():
    assert divider.temperature_coefficient(1000.0, 990.0, 1075.0) == pytest.approx(1e6 * 85 / (1000 * 85))
    assert divider.temperature_coefficient(1000.0, 1010.0, 925.0) < 0
    for values in ((0.0, 990.0, 1075.0), (1000.0, -1.0, 1075.0), (1000.0, 990.0, math.nan)):
        with pytest.raises(BenchError, match="not a positive resistance"):
            divider.temperature_coefficient(*values)


def test_figures_refuse_a_reversed_current():
    values = {"current": -1e-6, "current_0": 1e-6, "current_1": 1e-6, "current_reference": 1e-6, "ratio_low": 0.25,
              "ratio_high": 0.75}
    with pytest.raises(BenchError, match="not positive"):
        divider.figures_from(SMALL, values)


def test_garbled_and_missing_values_fail(tmp_path, monkeypatch, capsys, signoff_inputs):
    netlist = write_netlist(SMALL, tmp_path / "small.spice")
    header = _header(tmp_path)
    signoff_inputs(header, netlist, tmp_path)
    monkeypatch.setattr(divider, "divider_spec", lambda name: SMALL)
    for log in ("current = 1e-6\ncurrent_0 = 1e-6\ncurrent_1 = nan\ncurrent_reference = 1e-6\nratio_low = 0.25\n"
                "ratio_high = 0.75\n",
                "current = 1e-6\ncurrent_0 = 1e-6\ncurrent_1 = 1e-6\nratio_low = 0.25\nratio_high = 0.75\n",
                "current = 1e-6\nratio_low = 0.25\n", ""):
        monkeypatch.setattr(spice, "run", lambda *arguments, log=log, **options: log)
        assert divider.main(["small"]) == 1
        assert "divider: error:" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys, signoff_inputs):
    signoff_inputs(_header(tmp_path), tmp_path / "absent.spice", tmp_path)
    assert divider.main(["divider_small"]) == 1
    assert "missing input" in capsys.readouterr().err


def test_cell_must_be_a_known_divider(tmp_path, capsys, signoff_inputs):
    signoff_inputs(_header(tmp_path), tmp_path / "absent.spice", tmp_path)
    assert divider.main(["sense_array"]) == 1
    assert "not a divider" in capsys.readouterr().err


def test_bench_matches_hand_resistance_ratio_and_tc(tmp_path):
    # Hand: sheet resistance times squares of the effective width plus two contacts a bar, taps by count
    spec = cells.DIVIDER_REFERENCE
    netlist = write_netlist(spec, tmp_path / "divider_reference.spice")
    for corner in ("typ", "wcs"):
        print(f"divider: {spec.name} schematic at rppd {corner}", flush=True)
        figures = divider.measure(spec, _header(tmp_path, corner), netlist, tmp_path / corner)
        hand = spec.units * resistor.bar_resistance(spec.unit, corner) / 1e3
        assert figures["resistance_kohm"] == pytest.approx(hand, rel=1e-3)
        assert figures["tap_ratio"] == pytest.approx(12 / 44, rel=1e-5)
        assert figures["tc_ppm_per_k"] == pytest.approx(resistor.temperature_coefficient_ppm(spec.unit, corner),
                                                        abs=1.0)


def test_tc_divides_by_r_at_27_c_whatever_the_bench_temperature(tmp_path):
    # Hand, from the kit's rppd model: body 260 x 77.1 / (0.8 + 0.006 + 0.006) = 24,687 ohm, heads 2 x 35 ohm um /
    # 0.8 um = 87.5 ohm. (R(85) - R(0)) / (R(27) x 85 K) is (85 tc1 + 2635 tc2) / 85 = 182.4 ppm/K for the body
    # and tc1rc = -950 ppm/K for the heads, 178.4 ppm/K by their shares. R(85) in the denominator would read 176.4.
    spec = cells.DIVIDER_REFERENCE
    netlist = write_netlist(spec, tmp_path / "divider_reference.spice")
    for temp in (85, 0):
        print(f"divider: {spec.name} schematic with the bench at {temp} C", flush=True)
        figures = divider.measure(spec, _header(tmp_path, temp=temp), netlist, tmp_path / f"at{temp}")
        hand = spec.units * resistor.bar_resistance(spec.unit, temp=float(temp)) / 1e3
        assert figures["resistance_kohm"] == pytest.approx(hand, rel=1e-3)
        assert figures["tc_ppm_per_k"] == pytest.approx(178.4, abs=0.3)


def test_tap_sigma_matches_the_kit_matching_parameters(tmp_path):
    spec = cells.DIVIDER_REFERENCE
    netlist = write_netlist(spec, tmp_path / "divider_reference.spice")
    hand = resistor.tap_sigma_pct(spec, 12)
    errors = []
    for seed in range(1, SAMPLES + 1):
        folder = tmp_path / f"sample_{seed}"
        folder.mkdir()
        header = _header(folder, seed=seed, mismatch=True)
        errors.append(divider.measure(spec, header, netlist, folder)["tap_error_pct"])
    sigma = statistics.stdev(errors)
    print(f"divider: {SAMPLES} samples sigma {sigma:.4f} %, hand {hand:.4f} %", flush=True)
    assert len(set(errors)) == SAMPLES
    assert sigma == pytest.approx(hand, rel=0.3)


def test_hand_figures_of_a_bar():
    unit = ResistorSpec(1.0, 10.0)
    body, heads = resistor.bar_parts(unit)
    assert body == pytest.approx(260.0 * 10.0 / 1.012)
    assert heads == pytest.approx(2 * 35e-6 / 1e-6)
    assert resistor.bar_resistance(unit, "bcs") < resistor.bar_resistance(unit) < resistor.bar_resistance(unit, "wcs")
    with pytest.raises(ResistorError, match="unknown rppd corner"):
        resistor.bar_parts(unit, "nominal")
    with pytest.raises(ResistorError, match="outside"):
        resistor.tap_sigma_pct(SMALL, 4)


MODEL = """.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w+0.006e-6
+rzspec=35e-6
.model res_rppd r3_cmc
+xw=0.006
+tc1=170e-6
+tc2=0.4e-6
+tc1rc=-950e-6
+smm_rsh=1.5 ; relative
+smm_w=0.01
+smm_l=0.01
.ends rppd
"""


def test_model_reader(tmp_path):
    path = tmp_path / "model.lib"
    path.write_text(MODEL)
    found = resistor.read_model(path)
    assert found["smm_rsh"] == "1.5" and found["weff"] == "w+0.006e-6"
    with pytest.raises(ResistorError, match="missing"):
        resistor.read_model(tmp_path / "absent.lib")
    path.write_text(MODEL.replace(".ends rppd\n", ""))
    with pytest.raises(ResistorError, match="no complete subcircuit"):
        resistor.read_model(path)


def test_sheet_reader(tmp_path):
    path = tmp_path / "corners.lib"
    path.write_text(".LIB res_typ\n  .param rsh_rppd  = 260.0\n.ENDL res_typ\n"
                    ".LIB res_bcs\n  .param rsh_rppd  = 2x4\n.ENDL res_bcs\n")
    assert resistor.read_sheet(path, "typ") == 260.0
    with pytest.raises(ResistorError, match="not a number"):
        resistor.read_sheet(path, "bcs")
    with pytest.raises(ResistorError, match="no rsh_rppd for res_wcs"):
        resistor.read_sheet(path, "wcs")
    with pytest.raises(ResistorError, match="missing"):
        resistor.read_sheet(tmp_path / "absent.lib", "typ")


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        resistor.kit_model("nokit")


def test_bench_fails_on_a_failing_deck(tmp_path):
    with pytest.raises(SpiceError):
        divider.measure(SMALL, tmp_path / "absent_header.spice", tmp_path / "absent.spice", tmp_path)
