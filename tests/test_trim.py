"""Trim bench tests"""

import math

import pytest

from jerlin import netlist
from jerlin.benches import spice, trim, tsense
from jerlin.benches.common import BenchError

from test_tsense import _header

# Ends of the window from the crossings that set them, as the comment above TARGET_RATIO gives them
LARGEST_BOTTOM = 0.1924
LEAST_TOP = 0.2742


@pytest.fixture(scope="module")
def sensor_netlist(tmp_path_factory):
    return netlist.write(out=tmp_path_factory.mktemp("xschem"))


def test_segments_are_the_cell_sense_devices(sensor_netlist):
    print("trim: sense devices of each segment")
    segments = trim.segment_devices()
    assert len(segments) == 32
    assert len(segments[0]) == 13
    assert all(len(paths) == 1 for paths in segments[1:])
    text = sensor_netlist.read_text()
    for paths in segments:
        for path in paths:
            assert f"\n{path.split('.')[-1].upper()} " in text


def test_ratios_by_hand():
    print("trim: ratios from segment currents against a hand figure")
    currents = [13.0] + [1.0] * 31
    ratios = trim.code_ratios(currents, 0.13, 0.462)
    assert ratios[0] == pytest.approx(0.13)
    assert ratios[-1] == pytest.approx(0.462)

    # Code 15 carries 28 units; its share per unit lies 15/31 of the way from 0.0100 to 0.0105
    assert ratios[15] == pytest.approx(28 * (0.01 + 0.0005 * 15 / 31))


@pytest.mark.parametrize("currents, ends, words", [
    ([13.0] + [1.0] * 30, (0.13, 0.44), "expected 32"),
    ([13.0] + [1.0] * 30 + [math.nan], (0.13, 0.44), "positive current"),
    ([13.0] + [-1.0] + [1.0] * 30, (0.13, 0.44), "positive current"),
    ([13.0] + [1.0] * 31, (0.0, 0.44), "positive number"),
    ([13.0] + [1.0] * 31, (0.13, math.inf), "positive number"),
], ids=["short", "nan", "negative", "zero end", "infinite end"])
def test_bad_currents_are_refused(currents, ends, words):
    with pytest.raises(BenchError, match=words):
        trim.code_ratios(currents, *ends)


def test_ratio_error_by_hand_from_the_ratios():
    print("trim: ratio error against a hand search of the same 32 ratios")
    ratios = [0.15 * 1.031 ** code for code in range(32)]
    ratios[7] *= 1.01
    figures = trim.trim_figures(ratios, 4e-7, target=0.2297)

    # Search by hand: nearest on a log scale, steps between neighbours
    code = min(range(32), key=lambda code: abs(math.log(ratios[code] / 0.2297)))
    residual = 100 * (ratios[code] / 0.2297 - 1)
    half_step = max(100 * (ratios[index + 1] / ratios[index] - 1) for index in range(31)) / 2
    assert figures["code"] == code
    assert figures["residual_pct"] == pytest.approx(residual)
    assert figures["half_step_pct"] == pytest.approx(half_step)
    assert figures["ratio_error_pct"] == pytest.approx(max(residual, half_step, key=abs))
    assert figures["range"] == pytest.approx(ratios[-1] / ratios[0])


def test_target_lies_in_the_middle_of_every_window():
    assert LARGEST_BOTTOM < trim.TARGET_RATIO < LEAST_TOP
    assert trim.TARGET_RATIO == pytest.approx(math.sqrt(LARGEST_BOTTOM * LEAST_TOP), rel=1e-3)


def test_bench_fails_on_a_garbled_log(tmp_path, monkeypatch, capsys, signoff_inputs, sensor_netlist):
    print("trim: garbled ngspice output")
    signoff_inputs(_header(tmp_path), sensor_netlist, tmp_path, vdd=1.2)
    for log in ("", "isense_top = 1e-7\n", "segment_0_0 = nan\n"):
        monkeypatch.setattr(spice, "run", lambda *arguments, log=log, **options: log)
        assert trim.main([]) == 1
        assert "trim: error:" in capsys.readouterr().err


def _single_op_ratio(header, sensor, folder, code):
    """Isense/Iref from an operating point of its own at one code"""

    lines = tsense.circuit(header, sensor, 1.2, code) + [".control", tsense.OP_METHOD, "op",
                                                          *tsense.point_lines("one"), ".endc", ".end", ""]
    values = spice.read_values(spice.run("\n".join(lines), folder, f"code{code}"),
                               [f"{name}_one" for name in tsense.POINT_FIGURES])
    tsense.check_point(values, "one")
    return values["isense_one"] / values["iref_one"]


def test_bench_against_an_operating_point_at_each_code(tmp_path, sensor_netlist, monkeypatch):
    print("trim: tt, 27 C, 1.2 V, the bench's ratios against operating points of their own")
    header = _header(tmp_path)
    captured = {}
    original = trim.trim_figures

    def keep(ratios, iref, target=trim.TARGET_RATIO):
        captured["ratios"] = ratios
        return original(ratios, iref, target)

    monkeypatch.setattr(trim, "trim_figures", keep)
    figures = trim.measure(header, sensor_netlist, tmp_path / "bench", 1.2)
    assert figures["in_range"] == 1
    for code in (1, 9, 15, 16, 30):
        single = _single_op_ratio(header, sensor_netlist, tmp_path / "single", code)
        assert captured["ratios"][code] == pytest.approx(single, rel=1e-4)
