# ------------------------------------------------------------------------------
# test_powerup.py: power-up figures on made-up records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import synthetic
from pjmeas import bench, edges, powerup, words
from pjmeas.waves import MeasurementError

PERIOD = 20e-9
FINAL = 14.5e-9
BASE = 14.6e-9
CLR_RISE = 18.75e-9
PIN = 0.42
COUNT = len(words.words("powerup")) + 1
SETTLED = list(range(COUNT - powerup.SETTLED_COUNT, COUNT))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def powerup_record(delays=None, sink=9.5e-6, sink_floor=9.5e-6, residuals=None, floor=1.6e-3):
    """Record of the power-up words, where period k has delays[k] and rests residuals[k] above its floor."""
    delays = [BASE] * COUNT if delays is None else delays
    steer = [(0,) * 8] + [(1, 0, 1, 0, 0, 0, 0, 0)] * (COUNT - 1)
    record = synthetic.record(steer, delays, floor=floor)
    time = record.time
    for index, residual in (residuals or {}).items():
        start = synthetic.RESET_TIME + index * PERIOD
        held = (time >= start + BASE + 0.5e-9) & (time < start + CLR_RISE)
        record.columns["ramp"][held] += residual
    record.columns["isink"] = np.full_like(time, sink)
    record.columns["isink_floor"] = np.full_like(time, sink_floor)
    record.columns["iref"] = np.full_like(time, PIN)
    record.columns["startup"] = np.full_like(time, -0.2e-3)
    return record


def measured(record):
    return {name: float(value) for name, value in (line.split(" = ") for line in powerup.measure(record, 1.2, 1.2, 0.4))}


def with_settled(values):
    delays = [BASE] * COUNT
    for index, value in zip(SETTLED, values):
        delays[index] = value
    return delays


# ------------------------------------------------------------------------------
# Sign-off bench
# ------------------------------------------------------------------------------
def test_known_margin_residual_and_sink():
    figures = measured(powerup_record(sink=9.36e-6))
    assert figures["clr_margin_ns"] == pytest.approx((CLR_RISE - BASE) * 1e9, abs=1e-4)
    assert figures["missing_edges"] == 0
    assert figures["settling_step_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["crossing_drift_ps"] == 0
    assert figures["reset_residual_uv"] == pytest.approx(0, abs=0.01)
    assert figures["sink_ua"] == pytest.approx(9.36, abs=1e-4)
    assert figures["iref_pin_mv"] == pytest.approx(420, abs=1e-3)
    assert figures["delay_ns"] == pytest.approx(14.6, abs=1e-4)
    assert figures["startup_gate_mv"] == pytest.approx(0.2, abs=1e-6)


def delay_set(record, index, lag):
    """Hold the latch's set of period index back by lag, leaving RAMP's crossing where it was."""
    time, latch = record.time, record.columns["rst"]
    start = synthetic.RESET_TIME + index * PERIOD
    latch[(time >= start + BASE - 0.1e-9) & (time < start + BASE + lag)] = 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_either_order(order):
    first, last = (SETTLED[0], SETTLED[-1])[::order]
    record = powerup_record()
    delay_set(record, first, 0.2e-9)
    delay_set(record, last, 0.5e-9)
    assert measured(record)["clr_margin_ns"] == pytest.approx((CLR_RISE - BASE - 0.5e-9) * 1e9, abs=0.011)


def test_margin_less_the_drift_still_to_come():
    """Steps of 2, 1.6, 1.28 and 1.024 ps decay by 0.8, so 4.096 ps more is to come."""
    moves = np.cumsum([0.0] + [2e-12 * 0.8 ** index for index in range(powerup.SETTLED_COUNT - 1)])
    figures = measured(powerup_record(with_settled(BASE + moves)))
    assert figures["settling_step_ps"] == pytest.approx(1.024, abs=1e-3)
    assert figures["crossing_drift_ps"] == pytest.approx(4.096, abs=0.01)
    assert figures["clr_margin_ns"] == pytest.approx((CLR_RISE - BASE - moves[-1] - 4.096e-12) * 1e9, abs=1e-5)


def test_growing_steps_fail():
    moves = np.cumsum([0.0] + [1e-12 * 1.2 ** index for index in range(powerup.SETTLED_COUNT - 1)])
    with pytest.raises(MeasurementError, match="no decay"):
        powerup.measure(powerup_record(with_settled(BASE + moves)), 1.2, 1.2, 0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_in_either_order(order):
    first, last = (SETTLED[0], SETTLED[-1])[::order]
    figures = measured(powerup_record(residuals={first: 40e-6, last: -70e-6, SETTLED[0] - 1: 500e-6}))
    assert figures["reset_residual_uv"] == pytest.approx(70, abs=0.01)


def test_set_held_off_by_clr_gives_a_negative_margin():
    """The reset-dominant latch sets only when CLR falls, 0.16 ns into the next period."""
    record = powerup_record()
    time, latch = record.time, record.columns["rst"]
    start = synthetic.RESET_TIME + SETTLED[-1] * PERIOD
    latch[(time >= start + BASE - 0.1e-9) & (time < start + PERIOD + 0.16e-9)] = 0
    latch[(time >= start + PERIOD + 0.16e-9) & (time < start + PERIOD + 0.5e-9)] = 1.2
    assert measured(record)["clr_margin_ns"] == pytest.approx((CLR_RISE - PERIOD - 0.16e-9) * 1e9, abs=0.01)


def test_missing_edges_counted_from_the_tenth_period():
    early = [BASE] * COUNT
    early[powerup.MISSING_FROM - 1] = None
    assert measured(powerup_record(early))["missing_edges"] == 0
    judged = [BASE] * COUNT
    judged[powerup.MISSING_FROM] = None
    judged[powerup.MISSING_FROM + 3] = None
    assert measured(powerup_record(judged))["missing_edges"] == 2


def test_unsettled_crossing_fails():
    steps = [BASE + index * 25e-12 for index in range(powerup.SETTLED_COUNT)]
    with pytest.raises(MeasurementError, match="still moves"):
        powerup.measure(powerup_record(with_settled(steps)), 1.2, 1.2, 0.4)


def test_missing_edge_among_the_settled_fails():
    delays = [BASE] * COUNT
    delays[SETTLED[2]] = None
    with pytest.raises(MeasurementError, match="no single edge"):
        powerup.measure(powerup_record(delays), 1.2, 1.2, 0.4)


@pytest.mark.parametrize("currents", [(9.5e-6 * 1.03, 9.5e-6), (9.5e-6, 9.5e-6 * 0.97)])
def test_sink_off_by_more_than_two_percent_fails(currents):
    with pytest.raises(MeasurementError, match="more than 2%"):
        powerup.measure(powerup_record(sink=currents[0], sink_floor=currents[1]), 1.2, 1.2, 0.4)


def test_start_up_held_in_the_settled_periods_shows():
    record = powerup_record()
    stop = synthetic.RESET_TIME + SETTLED[-1] * PERIOD
    record.columns["startup"][(record.time > stop - 30e-9) & (record.time < stop - 29e-9)] = 0.35
    assert measured(record)["startup_gate_mv"] == pytest.approx(350, abs=1e-6)


def test_record_without_start_up_gate_fails():
    record = powerup_record()
    del record.columns["startup"]
    with pytest.raises(MeasurementError, match="no vector startup"):
        powerup.measure(record, 1.2, 1.2, 0.4)


def test_record_without_sink_current_fails():
    record = powerup_record()
    del record.columns["isink"]
    with pytest.raises(MeasurementError, match="no vector isink"):
        powerup.measure(record, 1.2, 1.2, 0.4)


def test_garbled_record_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    (tmp_path / "run.log").write_text("done\n")
    synthetic.write(tmp_path / "powerup.dat", powerup_record())
    assert bench.run("powerup", powerup.measure, tmp_path) == 0
    assert "clr_margin_ns = 4.15" in capsys.readouterr().out

    lines = (tmp_path / "powerup.dat").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (tmp_path / "powerup.dat").write_text("\n".join(lines) + "\n")
    assert bench.run("powerup", powerup.measure, tmp_path) == 1
    assert "not numbers" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Record outside CI
# ------------------------------------------------------------------------------
def periods(delays):
    found = []
    for index, delay in enumerate(delays):
        start = 100e-9 + index * PERIOD
        moments = [] if delay is None else [start + delay]
        found.append(edges.Period(index, start, start + PERIOD, moments, (1, 0, 1, 0, 0, 0, 0, 0)))
    return found


def decaying(count=40, first=10e-12, ratio=0.8):
    return [FINAL + first * ratio ** index for index in range(count)]


def test_exponential_settling():
    """10 ps decaying by 0.8 a period is within 1 ps from period 11 on (0.86 ps)."""
    settled, final = powerup.settle_time(periods(decaying()))
    assert settled == pytest.approx(100e-9 + 11 * PERIOD)
    assert final == pytest.approx(FINAL, abs=0.01e-12)


def test_a_late_outlier_moves_the_settling_time():
    delays = decaying()
    delays[25] += 2e-12
    settled, _ = powerup.settle_time(periods(delays))
    assert settled == pytest.approx(100e-9 + 26 * PERIOD)


def test_missing_edge_before_settling_is_passed_over():
    delays = decaying()
    delays[2] = None
    settled, _ = powerup.settle_time(periods(delays))
    assert settled == pytest.approx(100e-9 + 11 * PERIOD)


def test_unsettled_end_fails():
    with pytest.raises(MeasurementError, match="still moves"):
        powerup.settle_time(periods(decaying(count=12)))


def test_missing_final_edge_fails():
    delays = decaying()
    delays[-1] = None
    with pytest.raises(MeasurementError, match="no single edge"):
        powerup.settle_time(periods(delays))


def test_scatter_on_the_edge_is_judged_on_the_crossing():
    delays = decaying()
    delays[-1] += 0.07e-12
    with pytest.raises(MeasurementError, match="still moves"):
        powerup.settle_time(periods(delays))
    settled, _ = powerup.settle_time(periods(delays), [5e-9, 5e-9 + 0.01e-12])
    assert settled == pytest.approx(100e-9 + 11 * PERIOD)

