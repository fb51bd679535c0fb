"""Calibration library tests"""

import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

from jerlin import calibration, cells
from jerlin.calibration import CalibrationError
from jerlin.layout.switched import SwitchedSpec

# Geometric series of 32 ratios with steps of 3.1 %
FIRST = 0.8
STEP = 1.031
SERIES = [FIRST * STEP ** code for code in range(32)]
TCC_TABLE = Path(__file__).resolve().parent.parent / "characterisation" / "tcc.csv"


def _with(ratios, code, ratio):
    changed = list(ratios)
    changed[code] = ratio
    return changed


def _stepped(steps):
    """Series from FIRST with the step in % from each code to the next, 3.1 % where not given"""

    ratios = [FIRST]
    for code in range(31):
        ratios.append(ratios[-1] * (1 + steps.get(code, 3.1) / 100))
    return ratios


def _write(path, rows, header="code,ratio"):
    path.write_text("\n".join([header, *(",".join(str(field) for field in row) for row in rows)]) + "\n")
    return path


def _printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_geometric_series_by_hand():
    # Target 1 % above code 15: residual 100 (1/1.01 - 1) and half of the 3.1 % step
    trim = calibration.search(SERIES, FIRST * STEP ** 15 * 1.01)
    assert trim.code == 15
    assert trim.in_range
    assert trim.residual_pct == pytest.approx(-0.990099, abs=1e-6)
    assert trim.half_step_pct == pytest.approx(1.55, abs=1e-9)
    assert trim.ratio_error_pct == pytest.approx(1.55, abs=1e-9)


def test_pairs_mapping_and_list_agree():
    target = FIRST * STEP ** 7.3
    pairs = list(reversed(list(enumerate(SERIES))))
    assert calibration.search(pairs, target) == calibration.search(dict(pairs), target) \
        == calibration.search(SERIES, target)


@pytest.mark.parametrize("fraction, code", [(0.4, 10), (0.6, 11)])
def test_nearest_code_either_side(fraction, code):
    trim = calibration.search(SERIES, FIRST * STEP ** (10 + fraction))
    assert trim.code == code


@pytest.mark.parametrize("shift, code", [(1 - 1e-6, 4), (1 + 1e-6, 5)])
def test_nearest_on_log_scale(shift, code):
    # Just off the geometric mean of codes 4 and 5, which a linear scale would put nearer code 4 both times
    trim = calibration.search(SERIES, math.sqrt(SERIES[4] * SERIES[5]) * shift)
    assert trim.code == code


@pytest.mark.parametrize("steps, code, half", [({2: 3.6, 28: 3.4}, 2, 1.8), ({2: 3.4, 28: 3.6}, 28, 1.8)])
def test_largest_step_either_order(steps, code, half):
    trim = calibration.search(_stepped(steps), FIRST * STEP ** 15)
    assert trim.step_code == code
    assert trim.half_step_pct == pytest.approx(half, abs=1e-9)


@pytest.mark.parametrize("step, error", [(3.99, 1.995), (4.01, 2.005)])
def test_step_either_side_of_4_pct(step, error):
    trim = calibration.search(_stepped({7: step}), FIRST * STEP ** 20)
    assert trim.ratio_error_pct == pytest.approx(error, abs=1e-9)
    assert (abs(trim.ratio_error_pct) > 2) == (step > 4)


@pytest.mark.parametrize("residual, half, error", [(-1.5, 1.0, -1.5), (0.5, 1.0, 1.0), (1.0, 0.5, 1.0),
                                                   (-0.5, 1.0, 1.0)])
def test_ratio_error_takes_larger_magnitude(residual, half, error):
    assert calibration.ratio_error_pct(residual, half) == error


def test_target_above_code_31():
    trim = calibration.search(SERIES, SERIES[31] * 1.1)
    assert (trim.code, trim.in_range) == (31, False)
    assert trim.residual_pct == pytest.approx(100 * (1 / 1.1 - 1), abs=1e-9)


def test_target_below_code_0():
    trim = calibration.search(SERIES, SERIES[0] / 1.1)
    assert (trim.code, trim.in_range) == (0, False)
    assert trim.residual_pct == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("target, residual", [(SERIES[31] / 0.9801, -1.99), (SERIES[31] / 0.9799, -2.01),
                                              (SERIES[0] / 1.0199, 1.99), (SERIES[0] / 1.0201, 2.01)])
def test_residual_either_side_of_2_pct(target, residual):
    trim = calibration.search(SERIES, target)
    assert not trim.in_range
    assert trim.ratio_error_pct == pytest.approx(residual, abs=1e-9)
    assert (abs(trim.ratio_error_pct) > 2) == (abs(residual) > 2)


@pytest.mark.parametrize("ratios, words", [
    (SERIES[:31], "no ratio for code 31"),
    ([*enumerate(SERIES), (3, SERIES[3])], "code 3 is given twice"),
    ([*enumerate(SERIES[:31]), (32, 9.0)], "code 32 is not a whole number"),
    ([*enumerate(SERIES[:31]), (31.0, SERIES[31])], "code 31.0 is not a whole number"),
    (_with(SERIES, 5, "1.0"), "is not a (code, ratio) pair"),
    ([*enumerate(SERIES[:31]), (31, "1.9")], "ratio '1.9' at code 31 is not a number"),
    (_with(SERIES, 5, math.nan), "ratio nan at code 5 is not finite"),
    (_with(SERIES, 31, math.inf), "ratio inf at code 31 is not finite"),
    (_with(SERIES, 12, SERIES[11]), "does not rise with code"),
    (_with(SERIES, 12, SERIES[10]), "does not rise with code"),
    (_with(SERIES, 0, 0.0), "ratio 0 at code 0 is not positive"),
    (_with(SERIES, 0, -0.5), "ratio -0.5 at code 0 is not positive"),
])
def test_bad_ratios_refused(ratios, words):
    with pytest.raises(CalibrationError, match=words.replace("(", r"\(").replace(")", r"\)")):
        calibration.search(ratios, 1.0)


@pytest.mark.parametrize("target", [0.0, -1.0, math.nan, math.inf, "1.0", True])
def test_bad_target_refused(target):
    with pytest.raises(CalibrationError, match="target"):
        calibration.search(SERIES, target)


def test_sensor_squares_by_hand():
    # Base of 13 devices 2.19 um wide, t1 1.0 um and all 31 trims 47.95 um, each over 2 x 10 um
    squares = calibration.code_squares(cells.SENSING_CELL_2X10)
    assert squares[0] == pytest.approx(13 * 2.19 / 20, abs=1e-9)
    assert squares[1] == pytest.approx((13 * 2.19 + 1.0) / 20, abs=1e-9)
    assert squares[31] == pytest.approx((13 * 2.19 + 47.95) / 20, abs=1e-9)


def test_binary_squares_by_hand():
    # 33 units of 1.9/19 um and segments of 1, 2, 4, 8 and 16, so code 5 adds t0 and t2
    squares = calibration.code_squares(cells.SWITCHED_BINARY)
    assert squares[5] == pytest.approx((33 + 1 + 4) * 0.1, abs=1e-9)


SHORT = SwitchedSpec("short", cells.SENSOR_UNIT, segments=(("base", 2), ("t1", 1)), rows=1, pattern="as",
                     switch_kind="sg13_hv_nmos", switch_length=3.0, thermometer=True)


@pytest.mark.parametrize("spec, words", [(cells.DIVIDER_TSENSE, "not a switched array"), (SHORT, "needs 31")])
def test_bad_array_refused(spec, words):
    with pytest.raises(CalibrationError, match=words):
        calibration.code_squares(spec)


def test_density_by_hand():
    squares = calibration.code_squares()
    currents = [37e-9 * (1 + code / 100) * square for code, square in enumerate(squares)]
    assert calibration.sense_density(currents, squares, 20) == pytest.approx(37 * 1.2, abs=1e-9)


@pytest.mark.parametrize("currents, words", [([1e-8] * 31, "no current for code 31"),
                                             (_with([1e-8] * 32, 4, math.nan), "current nan at code 4"),
                                             (_with([1e-8] * 32, 9, 0.0), "current 0 at code 9 is not positive")])
def test_bad_currents_refused(currents, words):
    with pytest.raises(CalibrationError, match=words):
        calibration.sense_density(currents, calibration.code_squares(), 0)


def test_fit_row_of_sense_device():
    # Two 10 um devices in series: the longest fitted L, and 0.3 V as the drain nearest the array's 0.25 V
    key, fit = calibration.sense_fit()
    assert key == ("sg13_lv_nmos", "tt", 10.0, 0.3)
    assert (fit.a, fit.b, fit.i0) == (6.91448, 1.18616, 295.457)


def test_tcc_against_study_table():
    with TCC_TABLE.open() as table:
        rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
    row = next(row for row in rows if (row["kind"], row["corner"], row["length_um"], row["drain_v"],
                                       row["temperature_c"], row["density_na_per_square"])
               == ("sg13_lv_nmos", "tt", "10", "0.3", "27", "30"))
    _, fit = calibration.sense_fit()
    assert calibration.equation_11_pct(fit, 30.0) == pytest.approx(float(row["equation_11_pct_per_k"]), abs=1e-3)


def test_tcc_at_37_by_hand():
    # (6.91448 + 1.18616 ln(295.457 / 37)) / 300.15 K
    _, fit = calibration.sense_fit()
    assert calibration.equation_11_pct(fit, 37.0) == pytest.approx(3.1247, abs=1e-3)


def test_calibrate_carries_density_and_tcc():
    squares = calibration.code_squares()
    currents = [37e-9 * square for square in squares]
    found = calibration.calibrate(SERIES, SERIES[9], currents)
    assert (found.trim.code, found.fit_key, found.inside_fit) == (9, ("sg13_lv_nmos", "tt", 10.0, 0.3), True)
    assert found.density_na == pytest.approx(37.0, abs=1e-9)
    assert found.tcc_pct_per_k == pytest.approx(3.1247, abs=1e-3)


def test_missing_fits_refused(tmp_path):
    with pytest.raises(CalibrationError, match="no fits file"):
        calibration.sense_fit(fits=tmp_path / "fits.csv")


def test_unfitted_corner_refused():
    with pytest.raises(CalibrationError, match="no fit of sg13_lv_nmos at corner xx"):
        calibration.sense_fit(corner="xx")


def test_command_prints_trim(tmp_path, capsys):
    path = _write(tmp_path / "ratios.csv", enumerate(SERIES))
    assert calibration.main([str(path), "--target", str(FIRST * STEP ** 15 * 1.01)]) == 0
    printed = _printed(capsys.readouterr().out)
    assert (printed["code"], printed["in_range"], printed["ratio_error_pct"]) == ("15", "1", "1.55")
    assert float(printed["residual_pct"]) == pytest.approx(-0.990099, abs=1e-6)


def test_command_prints_density_and_tcc(tmp_path, capsys):
    squares = calibration.code_squares()
    rows = [(code, ratio, 37e-9 * square) for code, (ratio, square) in enumerate(zip(SERIES, squares))]
    path = _write(tmp_path / "ratios.csv", rows, "code,ratio,isense_a")
    assert calibration.main([str(path), "--target", str(SERIES[9])]) == 0
    printed = _printed(capsys.readouterr().out)
    assert (printed["code"], printed["density_na_per_square"], printed["tcc_pct_per_k"]) == ("9", "37", "3.12472")
    assert printed["fit"] == "sg13_lv_nmos tt L 10 um VDS 0.3 V"


def test_command_out_of_range(tmp_path, capsys):
    path = _write(tmp_path / "ratios.csv", enumerate(SERIES))
    assert calibration.main([str(path), "--target", str(SERIES[31] * 1.1)]) == calibration.OUT_OF_RANGE
    output = capsys.readouterr()
    assert _printed(output.out)["code"] == "31"
    assert "out of range" in output.err


@pytest.mark.parametrize("header, rows, words", [
    ("code,ratio", [], "no ratio for code 0"),
    ("code,value", enumerate(SERIES), "the header is not"),
    ("code", enumerate(SERIES), "the header is not"),
    ("code,ratio", [*enumerate(SERIES[:31]), (31, "1.9x")], "line 33: could not convert"),
    ("code,ratio", [*enumerate(SERIES[:31]), (31, "nan")], "ratio nan at code 31 is not finite"),
    ("code,ratio", [*enumerate(SERIES[:31]), (31, "inf")], "ratio inf at code 31 is not finite"),
    ("code,ratio", [*enumerate(SERIES[:31]), ("3x", 1.9)], "line 33: invalid literal"),
    ("code,ratio", [*enumerate(SERIES[:31]), (31, SERIES[31], 1e-8)], "line 33 has 3 fields"),
    ("code,ratio", [*enumerate(SERIES[:31]), (30, SERIES[31])], "code 30 is given twice"),
    ("code,ratio,isense_a", [(code, ratio, "") for code, ratio in enumerate(SERIES)], "line 2: could not convert"),
])
def test_command_refuses_bad_file(tmp_path, capsys, header, rows, words):
    path = _write(tmp_path / "ratios.csv", rows, header)
    assert calibration.main([str(path), "--target", "1.0"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert words in output.err
    assert len(output.err.splitlines()) == 1


def test_command_refuses_missing_file(tmp_path, capsys):
    assert calibration.main([str(tmp_path / "ratios.csv"), "--target", "1.0"]) == 1
    assert "no ratio file" in capsys.readouterr().err


def test_command_refuses_empty_file(tmp_path, capsys):
    (tmp_path / "ratios.csv").write_text("# nothing\n")
    assert calibration.main([str(tmp_path / "ratios.csv"), "--target", "1.0"]) == 1
    assert "is empty" in capsys.readouterr().err


def test_command_refuses_unknown_cell(tmp_path, capsys):
    rows = [(code, ratio, 1e-8) for code, ratio in enumerate(SERIES)]
    path = _write(tmp_path / "ratios.csv", rows, "code,ratio,isense_a")
    assert calibration.main([str(path), "--target", "1.0", "--cell", "nocell"]) == 1
    assert "unknown cell 'nocell'" in capsys.readouterr().err


def test_module_command_exit_status(tmp_path):
    good = _write(tmp_path / "good.csv", enumerate(SERIES))
    bad = _write(tmp_path / "bad.csv", [*enumerate(SERIES[:31]), (31, "nan")])
    for path, status in ((good, 0), (bad, 1)):
        done = subprocess.run([sys.executable, "-m", "jerlin.calibration", str(path), "--target", str(SERIES[3])],
                              capture_output=True, text=True, cwd=Path(__file__).resolve().parent.parent)
        assert done.returncode == status, done.stderr
