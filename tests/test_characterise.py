"""Device study tests: TCC, equation 11 fits, the collapse, ZTC, parsers and the reduced sweep"""

import math
from pathlib import Path

import numpy as np
import pytest

from jerlin import kit
from jerlin.benches.spice import SpiceError
from jerlin.characterise import analysis, report, tables
from jerlin.characterise import __main__ as study_command
from jerlin.characterise.study import (COLLAPSE_TOLERANCE, DENSITIES, NOISE_LIMIT, REDUCED, REFERENCE_TEMP, Study,
                                       StudyError, check_size)
from jerlin.characterise.sweep import Sweep, SweepResult, gates, read_sweep, run_all

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
CASE_GATES = np.array([0.0, 0.05, 0.1, 0.15, 0.2])

# Synthetic device of equation 11: A, B, I0 in nA per square, and the gate law at the reference temperature
A, B, I0 = 7.0, 1.2, 300.0
SLOPE_VOLTS = 1.3 * 0.02586
THRESHOLD = 0.3
LENGTH = 10.0
DRAIN = 0.3


def _synthetic_density(gate, celsius):
    """Density in nA per square that follows equation 11 exactly at every gate and temperature

    Equation 11 integrates to ln(J/I0) = A/B + c T^-B. The gate law fixes c at the reference temperature,
    where ln(J/I0) = 2 ln(ln(1 + exp(x/2))) bends over from weak inversion into a square law."""

    reference = REFERENCE_TEMP + analysis.ZERO_CELSIUS
    shape = 2 * np.log(np.log1p(np.exp((gate - THRESHOLD) / (2 * SLOPE_VOLTS))))
    shift = (shape - A / B) * reference ** B
    return I0 * np.exp(A / B + shift * (celsius + analysis.ZERO_CELSIUS) ** -B)


def _synthetic_device(temperatures=(0, 27, 85), spike_at=None, spike=0.0):
    """A Device of the study built on the synthetic law, its threshold where J = I0 at the reference temperature"""

    grid = gates()
    vth = THRESHOLD + 2 * SLOPE_VOLTS * math.log(math.e - 1)
    results = {}
    for temperature in temperatures:
        sweep = Sweep("sg13_lv_nmos", "tt", LENGTH, temperature, (DRAIN,), temperature == REFERENCE_TEMP)
        density = np.array([_synthetic_density(grid, celsius) for celsius in sweep.temperatures])
        currents = density[:, None, :] * 1e-9 * tables.WIDTH / LENGTH
        if spike_at is not None and temperature == REFERENCE_TEMP:
            currents[2, 0, spike_at] *= math.exp(2 * spike)
        thresholds = np.full((1, grid.size), vth) if sweep.thresholds else None
        results[temperature] = SweepResult(sweep, currents, thresholds)
    return tables.Device("sg13_lv_nmos", "tt", LENGTH, DRAIN, results)


def test_synthetic_fit_recovers_a_b_and_i0():
    fit = _synthetic_device().fit()
    print(f"synthetic fit: A {fit.a:.5f}, B {fit.b:.5f}, I0 {fit.i0:.4f} over {fit.low:g} to {fit.high:.4g}")
    assert fit.a == pytest.approx(A, rel=1e-4)
    assert fit.b == pytest.approx(B, rel=1e-4)
    assert fit.i0 == pytest.approx(I0, rel=1e-4)
    assert fit.rms < 1e-3
    assert fit.low == analysis.FIT_FLOOR < fit.high


def test_weak_inversion_ends_where_the_slope_falls_below_its_share():
    # Hand: ln J rises 1/0.03 per V up to 0.5 V and half as fast above, so the central slope at 0.5 V is
    # 0.75 of the peak, and 0.9 of the peak lies 0.6 of a step below 0.5 V: ln J = 0.5/0.03 - 0.6 x 0.01/0.03
    grid = np.linspace(0.0, 1.0, 101)
    density = np.exp(np.where(grid <= 0.5, grid / 0.03, 0.5 / 0.03 + (grid - 0.5) / 0.06))
    low, high = analysis.subthreshold_range(grid, density)
    assert low == analysis.FIT_FLOOR
    assert math.log(high) == pytest.approx(0.5 / 0.03 - 0.6 * 0.01 / 0.03, rel=1e-9)

    # A slope that falls to just above the share never leaves weak inversion
    density = np.exp(np.where(grid <= 0.5, grid / 0.03, 0.5 / 0.03 + (grid - 0.5) / 0.03 * 0.91))
    with pytest.raises(StudyError, match="never falls off"):
        analysis.subthreshold_range(grid, density)


def test_fit_needs_more_than_one_density():
    with pytest.raises(StudyError, match="more than one density"):
        analysis.fit_equation_11([0, 27, 85], [10, 10, 10], [0.03, 0.03, 0.03], I0)
    with pytest.raises(StudyError, match="I0 must be positive"):
        analysis.fit_equation_11([0, 27, 85], [1, 10, 100], [0.04, 0.035, 0.03], 0.0)


def test_central_difference_matches_hand_calculation():
    # Hand: I = I1 exp(a T) gives d ln I / dT = a exactly; a quadratic term adds 2 b T, also exactly
    celsius = 27.0
    current = lambda t: 1e-9 * math.exp(0.03 * t)
    assert analysis.central_tcc(current(celsius - 1), current(celsius + 1)) == pytest.approx(0.03, rel=1e-12)
    curved = lambda t: 1e-9 * math.exp(0.03 * t - 1e-4 * t * t)
    expected = 0.03 - 2e-4 * celsius
    assert analysis.central_tcc(curved(celsius - 2), curved(celsius + 2), step=2) == pytest.approx(expected,
                                                                                                   rel=1e-12)
    with pytest.raises(StudyError, match="positive currents"):
        analysis.central_tcc(0.0, 1e-9)


def test_upper_crossing_takes_the_crossing_nearest_the_top():
    values = [1.0, 3.0, 1.0, 3.0]
    assert analysis.upper_crossing([0.0, 0.1, 0.2, 0.3], values, 2.0) == pytest.approx(0.25)
    assert analysis.upper_crossing([0.0, 0.1, 0.2, 0.3], values[::-1], 2.0) == pytest.approx(0.15)
    with pytest.raises(StudyError, match="never rises"):
        analysis.upper_crossing([0.0, 0.1], [1.0, 1.5], 2.0)


def test_zero_crossing_takes_the_first_fall_above_start():
    grid = [0.1, 0.2, 0.3, 0.4, 0.5]
    assert analysis.zero_crossing(grid, [1.0, -1.0, 1.0, -1.0, -2.0], 0.0) == pytest.approx(0.15)
    assert analysis.zero_crossing(grid, [1.0, -1.0, 1.0, -1.0, -2.0], 0.2) == pytest.approx(0.35)
    with pytest.raises(StudyError, match="never falls"):
        analysis.zero_crossing(grid, [1.0, 0.5, 0.4, 0.3, 0.2], 0.0)


def test_equation_7_matches_a_square_law_device():
    # Hand: I = k0 (T/T0)^-1.5 (VGS - VT)^2 / 2, softened by 0.1/V of mobility degradation so that sqrt(I)
    # is steepest just above VT, with VT = 0.35 V - 0.8 mV/K (T - T0), has its ZTC by equation 7 at
    # VT + 2 dVT/dT / (dmu/dT / mu) = 0.35 + 2 (-0.8e-3) / (-1.5 / 300.15) = 0.670 V
    grid = np.linspace(-0.5, 1.2, 851)
    reference = REFERENCE_TEMP + analysis.ZERO_CELSIUS

    def current(celsius):
        kelvin = celsius + analysis.ZERO_CELSIUS
        overdrive = np.maximum(grid - (0.35 - 0.8e-3 * (kelvin - reference)), 0)
        return 1e-4 * (kelvin / reference) ** -1.5 * overdrive ** 2 / 2 / (1 + 0.1 * overdrive) + 1e-15

    ztc = analysis.ztc_equation_7(grid, current(26), current(27), current(28))
    assert ztc.gate == pytest.approx(0.35 + 2 * -0.8e-3 / (-1.5 / reference), abs=5e-3)
    assert ztc.threshold == pytest.approx(0.35, abs=1e-4)
    assert ztc.threshold_slope == pytest.approx(-0.8e-3, rel=1e-3)
    assert ztc.mobility_slope == pytest.approx(-1.5 / reference, rel=0.02)

    # A mobility that rises with temperature has no ZTC
    with pytest.raises(StudyError, match="mobility rises"):
        analysis.ztc_equation_7(grid, current(28), current(27), current(26))


def test_worst_spread_is_picked_in_both_orders():
    densities = [1.0, 2.0, 5.0, 10.0, 20.0]
    curves = {"short": [4.0, 3.8, 3.5, 3.2, 3.0], "mid": [4.1, 3.9, 3.7, 3.3, 3.05], "long": [4.2, 3.9, 3.6, 3.3, 3.0]}
    spreads = analysis.decade_spreads(densities, curves, [(1.0, 10.0), (10.0, 100.0)])
    assert spreads[0].spread == pytest.approx(0.2)
    assert spreads[0].density == 1.0 or spreads[0].density == 5.0
    assert (spreads[0].highest, spreads[0].lowest) in (("long", "short"), ("mid", "short"))

    # Unequal values, largest spread in the middle of the decade, then the same with the labels reversed
    curves = {"short": [4.0, 3.8, 3.4, 3.2], "long": [4.05, 3.9, 3.7, 3.25]}
    for order in (list(curves), list(curves)[::-1]):
        spread, = analysis.decade_spreads([1.0, 2.0, 5.0, 10.0], {name: curves[name] for name in order},
                                          [(1.0, 10.0)])
        assert (spread.spread, spread.density, spread.highest, spread.lowest) == (
            pytest.approx(0.3), 5.0, "long", "short")

    # The same with the densities reversed
    spread, = analysis.decade_spreads([10.0, 5.0, 2.0, 1.0], {name: values[::-1] for name, values in curves.items()},
                                      [(1.0, 10.0)])
    assert (spread.spread, spread.density) == (pytest.approx(0.3), 5.0)


def test_spread_needs_two_curves_at_every_density():
    with pytest.raises(StudyError, match="two curves"):
        analysis.decade_spreads([1.0, 10.0], {"only": [4.0, 3.0]}, [(1.0, 10.0)])
    with pytest.raises(StudyError, match="finite TCC"):
        analysis.decade_spreads([1.0, 10.0], {"a": [4.0, math.nan], "b": [4.0, 3.0]}, [(1.0, 10.0)])


def test_collapse_tolerance_is_held_up_to_its_limit():
    spread = lambda value: tables.CollapseRow("sg13_lv_nmos", "tt", 0.3, analysis.Spread(1, 10, value, 1, 5, 10))
    assert spread(COLLAPSE_TOLERANCE).held
    assert not spread(COLLAPSE_TOLERANCE + 1e-4).held


def test_solver_noise_past_its_limit_stops_the_study():
    quiet = _synthetic_device()
    assert tables.check_noise({"quiet": quiet})[0] < NOISE_LIMIT / 10

    # A spike of ln I at T + 1 K of the reference sweep, just past and just short of the limit in %/K
    index = int(np.argmin(np.abs(gates() - 0.25)))
    noisy = _synthetic_device(spike_at=index, spike=1.01 * NOISE_LIMIT / 100)
    with pytest.raises(StudyError, match="nmos_tt_l10_t27.*spikes"):
        tables.check_noise({"noisy": noisy})
    calm = _synthetic_device(spike_at=index, spike=0.9 * NOISE_LIMIT / 100)
    assert tables.check_noise({"calm": calm})[0] < NOISE_LIMIT


def test_sweep_case_is_read():
    values = read_sweep(CASES / "sweep.txt", CASE_GATES, 3, 2)
    assert values.shape == (3, 2, 5)
    assert values[1, 0, 0] == pytest.approx(1.8605109805e-09)
    assert np.all(values[2] > values[0])


def test_truncated_sweep_fails():
    with pytest.raises(SpiceError, match="12 rows, expected 15"):
        read_sweep(CASES / "sweep_truncated.txt", CASE_GATES, 3, 2)


def test_garbled_sweep_fails():
    with pytest.raises(SpiceError, match="sweep_garbled.txt:7: can't read"):
        read_sweep(CASES / "sweep_garbled.txt", CASE_GATES, 3, 2)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SpiceError, match="no data file"):
        read_sweep(tmp_path / "absent.txt", CASE_GATES, 3, 2)


def test_sweep_off_its_gates_or_not_finite_fails(tmp_path):
    with pytest.raises(SpiceError, match="does not follow"):
        read_sweep(CASES / "sweep.txt", CASE_GATES + 0.01, 3, 2)
    path = tmp_path / "nan.txt"
    path.write_text((CASES / "sweep.txt").read_text().replace("1.7847319128e-09", "nan", 1))
    with pytest.raises(SpiceError, match="nan.txt:1: a value is not a finite number"):
        read_sweep(path, CASE_GATES, 3, 2)


def test_failed_run_stops_the_study_with_its_name(tmp_path):
    broken = Sweep("sg13_lv_nmos", "xx", 10.0, 27, (0.3,))
    with pytest.raises(StudyError, match="run nmos_xx_l10_t27 failed"):
        run_all([broken], tmp_path, 1)


def test_sizes_outside_the_models_range_are_refused():
    check_size("sg13_lv_nmos", 10.0, 10.0)
    check_size("sg13_lv_pmos", 0.15, 0.13)
    for width, length in ((10.01, 1.0), (0.14, 1.0), (1.0, 10.01), (1.0, 0.12)):
        with pytest.raises(StudyError, match="outside the models' valid range"):
            check_size("sg13_lv_nmos", width, length)
    with pytest.raises(StudyError, match="outside the models' valid range"):
        Study("long", lengths=(5.0, 15.0)).check()
    with pytest.raises(StudyError, match="must hold 27 C, 85 C"):
        Study("cold", temperatures=(0, 25)).check()


def test_fits_file_round_trip_and_broken_files_fail(tmp_path):
    fitted = {("sg13_lv_nmos", "tt", LENGTH, DRAIN): _synthetic_device().fit()}
    path = report.write_fits(tmp_path / "fits.csv", fitted, (0, 27, 85), "a test")
    assert path.read_text().startswith("# Equation 11 fits, made by a test\n")
    read = report.read_fits(path)
    assert read.keys() == fitted.keys()
    assert read[("sg13_lv_nmos", "tt", LENGTH, DRAIN)].b == pytest.approx(B, rel=1e-4)

    with pytest.raises(StudyError, match="no fits file"):
        report.read_fits(tmp_path / "absent.csv")
    broken = tmp_path / "broken.csv"
    broken.write_text(path.read_text().replace(f"{fitted[next(iter(fitted))].b:.6g}", "one", 1))
    with pytest.raises(StudyError, match="row 2"):
        report.read_fits(broken)
    broken.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(StudyError, match="holds no fit"):
        report.read_fits(broken)


def test_wrong_kit_fails_with_a_clear_error(tmp_path, capsys):
    status = study_command.main(["--reduced", "--kit", "nokit", "--out", str(tmp_path / "out")])
    assert status == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
    with pytest.raises(kit.KitError, match="nokit"):
        study_command.characterise(REDUCED, tmp_path / "out", 1, "a test", kit_name="nokit")


def test_reduced_study_cannot_publish(tmp_path, capsys):
    status = study_command.main(["--reduced", "--out", str(tmp_path / "out"), "--publish", str(tmp_path / "pub")])
    assert status == 1
    assert "full study only" in capsys.readouterr().err
    assert not (tmp_path / "pub").exists()


@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    """The reduced study of CI: one L, three temperatures, tt, on 2 workers"""

    out = tmp_path_factory.mktemp("characterise")
    print("running the reduced study")
    return study_command.characterise(REDUCED, out, 2, "the reduced study of the tests")


def test_reduced_study_writes_its_files(reduced):
    names = sorted(path.name for path in reduced.written)
    assert names == ["collapse.csv", "fits.csv", "mismatch.csv", "tables.rst", "tcc.csv", "tcc_density.png",
                     "tcc_temperature.png", "ztc.csv", "ztc.png"]
    for path in reduced.written:
        assert path.stat().st_size > 0
    assert len(report.read_fits(reduced.written[0])) == 2 * 4
    assert len((reduced.written[0].parent / "tcc.csv").read_text().splitlines()) == 2 + 2 * 4 * 3 * len(DENSITIES)


def test_tcc_both_ways_agree_at_one_point(reduced):
    # A sign error gives -3.6 %/K and a factor of 2 gives 1.8 or 7.2 %/K, far outside 0.25 %/K
    row, = [row for row in reduced.tcc_rows if (row.kind, row.length, row.drain, row.temperature, row.density) ==
            ("sg13_lv_nmos", 10.0, 0.3, REFERENCE_TEMP, 10.0)]
    print(f"TCC at 10 nA per square: {row.simulated:.3f} %/K simulated, {row.equation:.3f} %/K by equation 11")
    assert 2.5 < row.simulated < 5.0
    assert row.equation == pytest.approx(row.simulated, abs=0.25)
    assert row.inside


def test_reduced_ztc_and_mismatch_are_in_range(reduced):
    for row in reduced.ztc_rows:
        print(f"ZTC {row.kind} {row.drain:g} V: {row.simulated:.3f} V simulated, {row.equation.gate:.3f} V by "
              f"equation 7")
        assert row.equation.threshold < row.simulated < 1.0
        assert abs(row.difference_mv) < 20
    row, = reduced.mismatch_rows
    assert row.density == pytest.approx(22.5, rel=0.01)
    assert row.vt_kit == pytest.approx(3.9 / math.sqrt(10), rel=1e-3)
    assert row.vt_simulated == pytest.approx(row.vt_kit, rel=0.3)
    assert row.current_simulated == pytest.approx(row.current_kit, rel=0.3)


def test_collapse_of_one_length_fails(reduced):
    with pytest.raises(StudyError, match="two curves"):
        tables.collapse_rows(reduced.found)


def test_table_titles_give_pmos_drain_as_a_magnitude_and_lengths_in_um():
    print("characterise: table titles and headers", flush=True)
    assert "\\|VDS\\| = 0.6 V" in report.ztc_table([], "sg13_lv_pmos")
    assert "VDS = 0.6 V" in report.ztc_table([], "sg13_lv_nmos")
    assert "\\|VDS\\|" not in report.ztc_table([], "sg13_lv_nmos")
    assert "L (µm)" in report.ztc_table([], "sg13_lv_nmos")
    assert "\\|VDS\\| = 0.3 V" in report.fit_table({}, ["sg13_lv_nmos", "sg13_lv_pmos"])
