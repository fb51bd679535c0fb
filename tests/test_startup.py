"""Start-up bench tests"""

import pytest

from jerlin import netlist
from jerlin.benches import spice, startup, tsense
from jerlin.benches.common import BenchError

from test_tsense import _header

STEP = 1e-7


def _times():
    return [index * STEP for index in range(int(startup.STOP / STEP) + 1)]


def _settling(final, at, before=0.0):
    """Iref that sits at before until at and at final after it"""

    return [before if time < at else final for time in _times()]


# Start and settling judgement

def test_started_just_inside_and_past_the_band():
    print("startup: Iref within 1 % of its DC value at the end, or not")
    times = _times()
    assert startup.started(times, _settling(0.9905e-6, 20e-6), 1e-6) == 1
    assert startup.started(times, _settling(0.9895e-6, 20e-6), 1e-6) == 0
    assert startup.started(times, _settling(1.0095e-6, 20e-6), 1e-6) == 1
    assert startup.started(times, _settling(1.0105e-6, 20e-6), 1e-6) == 0


def test_a_late_start_is_no_start():
    print("startup: Iref that arrives inside the last 20 us")
    times = _times()
    assert startup.started(times, _settling(1e-6, startup.STOP - 25e-6), 1e-6) == 1
    assert startup.started(times, _settling(1e-6, startup.STOP - 15e-6), 1e-6) == 0


def test_zero_current_state_is_no_start():
    assert startup.started(_times(), [0.0] * len(_times()), 1e-6) == 0
    with pytest.raises(BenchError, match="no reference"):
        startup.started(_times(), [0.0] * len(_times()), 0.0)


def test_settling_by_hand_in_both_orders():
    print("startup: settling to 1 % of the final ratio")
    times = _times()
    rising = [0.1 if time < 12e-6 else 0.2 for time in times]
    assert startup.settle_seconds(times, rising) == pytest.approx(12e-6 - STEP - startup.EDGE_AT, abs=1.5 * STEP)

    # An overshoot after the step sets the settling, not the step
    overshoot = [0.1 if time < 12e-6 else 0.21 if time < 30e-6 else 0.2 for time in times]
    assert startup.settle_seconds(times, overshoot) == pytest.approx(30e-6 - STEP - startup.EDGE_AT, abs=1.5 * STEP)
    inside = [0.2 * 1.0099 if time < 30e-6 else 0.2 for time in times]
    assert startup.settle_seconds(times, inside) == 0.0


def test_switch_off_by_hand():
    print("startup: Iref falling below 1 % of its DC value")
    times = _times()
    falling = [1e-6 if time < 3e-6 else 0.5e-8 for time in times]
    assert startup.fall_seconds(times, falling, 1e-6) == pytest.approx(3e-6 - STEP - startup.EDGE_AT, abs=1.5 * STEP)
    with pytest.raises(BenchError, match="still"):
        startup.fall_seconds(times, [1e-6] * len(times), 1e-6)


def test_unknown_case_and_short_transient_are_refused(tmp_path):
    with pytest.raises(BenchError, match="unknown case"):
        startup.sources(1.2, 15, "kick")
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{time:g} 1e-7 {time:g} 4e-7 {time:g} -2e-6\n" for time in _times()[:100]))
    with pytest.raises(BenchError, match="stops at"):
        startup.read_transient(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1e-7 0 4e-7 0\n")
    with pytest.raises(spice.SpiceError):
        startup.read_transient(garbled)


def test_ramp_moves_the_set_trim_bits_only():
    lines = startup.sources(1.2, 5, "ramp")
    assert any(line.startswith("Vtrim0 trim0 0 pwl(") for line in lines)
    assert "Vtrim1 trim1 0 0" in lines
    assert any(line.startswith("Vtrim2 trim2 0 pwl(") for line in lines)


# The bench on the sensor

@pytest.fixture(scope="module")
def sensor_netlist(tmp_path_factory):
    return netlist.write(out=tmp_path_factory.mktemp("xschem"))


def test_bench_at_tt_against_the_operating_point_and_a_finer_step(tmp_path, sensor_netlist, monkeypatch):
    print("startup: tt, 27 C, 1.2 V, against the operating point and at half the time step")
    header = _header(tmp_path)
    figures = startup.measure(header, sensor_netlist, tmp_path / "coarse", 1.2)
    assert figures["started"] == 1
    assert abs(figures["final_vs_op_pct"]) < 0.01
    assert 0 < figures["off_current_na"] < 100

    # Halve the largest step: the settling moves by less than a tenth
    monkeypatch.setattr(startup, "MAX_STEP", startup.MAX_STEP / 2)
    finer = startup.measure(header, sensor_netlist, tmp_path / "fine", 1.2)
    assert finer["settle_us"] == pytest.approx(figures["settle_us"], rel=0.1)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert startup.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err
