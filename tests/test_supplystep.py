# ------------------------------------------------------------------------------
# test_supplystep.py: supply-step figures on made-up records
# ------------------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

import synthetic
from pjmeas import supplystep, words
from pjmeas.waves import MeasurementError

PERIOD = synthetic.PERIOD
BASE = 15.7e-9
COUNT = 80
UP_PERIOD = 50
DOWN_PERIOD = 65
STEP = 24e-3
EDGE = 2e-9


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def start_of(index):
    return synthetic.RESET_TIME + index * PERIOD


def delays_after(shift_up, change, shift_down, decay=0.5, direct_up=None, direct_down=None):
    """Delays that jump by shift_up in the period after the step up and settle change above BASE, then
    jump by shift_down after the step down and settle back on BASE, each decaying by decay a period.
    The periods that hold the steps shift by direct_up and direct_down, or as the next period if None."""
    delays = [BASE] * COUNT
    for index in range(UP_PERIOD + 1, DOWN_PERIOD + 1):
        delays[index] = BASE + change + (shift_up - change) * decay ** (index - UP_PERIOD - 1)
    for index in range(DOWN_PERIOD + 1, COUNT):
        delays[index] = BASE + (shift_down + change) * decay ** (index - DOWN_PERIOD - 1)
    delays[UP_PERIOD] = BASE + (shift_up if direct_up is None else direct_up)
    delays[DOWN_PERIOD] = BASE + change + (shift_down if direct_down is None else direct_down)
    return delays


def step_record(delays, supply=None, sink=10e-6):
    steer = [(0,) * 8] + [(1, 0, 1, 0, 0, 0, 0, 0)] * (COUNT - 1)
    record = synthetic.record(steer, delays)
    time = record.time
    rise, fall = start_of(UP_PERIOD) + 5e-9, start_of(DOWN_PERIOD) + 5e-9
    if supply is None:
        supply = 1.2 + STEP * (np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1))
    record.columns["vdda"] = supply
    record.columns["iref"] = np.full_like(time, 0.62)
    record.columns["isink"] = np.full_like(time, sink)
    return record, rise + EDGE / 2, fall + EDGE / 2


def measured(record):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in supplystep.measure(record, 1.2, 1.2, 0.4))}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def test_known_shifts_change_and_return():
    record, rise, fall = step_record(delays_after(-12e-12, -2e-12, 11e-12, direct_up=-41e-12, direct_down=39e-12))
    figures = measured(record)
    assert figures["step_mv"] == pytest.approx(24, abs=1e-6)
    assert figures["step_phase_ns"] == pytest.approx((rise - start_of(UP_PERIOD)) * 1e9, abs=1e-6)
    assert figures["settled_delay_ns"] == pytest.approx(BASE * 1e9, abs=1e-6)
    assert figures["up_step_period_ps"] == pytest.approx(-41, abs=0.01)
    assert figures["up_after_ps"] == pytest.approx(-12, abs=0.01)
    assert figures["up_change_ps"] == pytest.approx(-2, abs=0.01)
    assert figures["down_step_period_ps"] == pytest.approx(39, abs=0.01)
    assert figures["down_after_ps"] == pytest.approx(11, abs=0.01)
    assert figures["down_change_ps"] == pytest.approx(2, abs=0.01)
    assert figures["shift_ps"] == pytest.approx(41, abs=0.01)
    assert figures["after_shift_ps"] == pytest.approx(12, abs=0.01)
    assert figures["sensitivity_ps_per_mv"] == pytest.approx(41 / 24, abs=1e-3)
    assert figures["after_sensitivity_ps_per_mv"] == pytest.approx(12 / 24, abs=1e-3)
    assert figures["settled_sensitivity_ps_per_mv"] == pytest.approx(-2 / 24, abs=1e-3)
    assert figures["missing_edges"] == 0
    assert figures["sink_ua"] == pytest.approx(10, abs=1e-4)
    assert figures["iref_pin_mv"] == pytest.approx(620, abs=1e-3)

    # -10 ps from the new value, then 9 ps, each halving, fall within 1 ps from the 5th period on
    assert figures["up_return_ns"] == pytest.approx((start_of(UP_PERIOD + 5) - rise) * 1e9, abs=0.01)
    assert figures["down_return_ns"] == pytest.approx((start_of(DOWN_PERIOD + 5) - fall) * 1e9, abs=0.01)
    assert figures["return_ns"] == pytest.approx(figures["up_return_ns"], abs=1e-9)


@pytest.mark.parametrize("shift_up, shift_down", [(-40e-12, 25e-12), (-25e-12, 40e-12)])
def test_worst_after_the_step_in_either_order(shift_up, shift_down):
    figures = measured(step_record(delays_after(shift_up, 0.0, shift_down, direct_up=0.0, direct_down=0.0))[0])
    assert figures["after_shift_ps"] == pytest.approx(40, abs=0.01)
    assert figures["shift_ps"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("direct_up, direct_down", [(-50e-12, 30e-12), (-30e-12, 50e-12)])
def test_worst_in_the_step_period_in_either_order(direct_up, direct_down):
    figures = measured(step_record(delays_after(-10e-12, 0.0, 10e-12, direct_up=direct_up, direct_down=direct_down))[0])
    assert figures["shift_ps"] == pytest.approx(50, abs=0.01)
    assert figures["after_shift_ps"] == pytest.approx(10, abs=0.01)


def test_shift_within_a_picosecond_returns_at_once():
    figures = measured(step_record(delays_after(0.5e-12, 0.0, -0.5e-12))[0])
    assert figures["up_return_ns"] == 0
    assert figures["down_return_ns"] == 0


def test_missing_edge_after_the_step_fails():
    delays = delays_after(-40e-12, 0.0, 30e-12)
    delays[UP_PERIOD + 2] = None
    with pytest.raises(MeasurementError, match="no single edge"):
        supplystep.measure(step_record(delays)[0], 1.2, 1.2, 0.4)


def test_unsettled_before_the_step_down_fails():
    with pytest.raises(MeasurementError, match="not settled"):
        supplystep.measure(step_record(delays_after(-40e-12, 0.0, 30e-12, decay=0.9))[0], 1.2, 1.2, 0.4)


def test_record_without_a_step_fails():
    record, _, _ = step_record(delays_after(0.0, 0.0, 0.0), supply=None)
    record.columns["vdda"] = np.full_like(record.time, 1.2)
    with pytest.raises(MeasurementError, match="no step"):
        supplystep.measure(record, 1.2, 1.2, 0.4)


def test_record_without_vdda_fails():
    record, _, _ = step_record(delays_after(0.0, 0.0, 0.0))
    del record.columns["vdda"]
    with pytest.raises(MeasurementError, match="vdda"):
        supplystep.measure(record, 1.2, 1.2, 0.4)


def test_sink_off_its_reference_fails():
    with pytest.raises(MeasurementError, match="sink"):
        supplystep.measure(step_record(delays_after(0.0, 0.0, 0.0), sink=9.5e-6)[0], 1.2, 1.2, 0.4)


def test_words_hold_the_settling_pattern():
    sequence = words.words("supplystep")
    assert len(sequence) == words.SETTLING + words.SUPPLY_STEP_PERIODS + 1
    assert set(sequence) == {(words.PATTERN, words.SETTLING_PATTERN)}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def post_log(path, names):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = 1.5\n" for name in names))
    return path


def test_figures_of_a_whole_log(tmp_path):
    found = supplystep.figures_of(post_log(tmp_path / "post.log", supplystep.FIGURES))
    assert sorted(found) == sorted(supplystep.FIGURES)


def test_figures_of_a_short_or_garbled_log_fail(tmp_path):
    with pytest.raises(MeasurementError, match="lacks shift_ps"):
        supplystep.figures_of(post_log(tmp_path / "short" / "post.log",
                                       [name for name in supplystep.FIGURES if name != "shift_ps"]))
    garbled = post_log(tmp_path / "garbled" / "post.log", supplystep.FIGURES)
    garbled.write_text(garbled.read_text().replace("shift_ps = 1.5", "shift_ps = nan ps"))
    with pytest.raises(MeasurementError, match="not a number"):
        supplystep.figures_of(garbled)
    with pytest.raises(MeasurementError, match="missing"):
        supplystep.figures_of(tmp_path / "none" / "post.log")


def test_failed_run_is_recorded_and_exits_non_zero(tmp_path, monkeypatch):
    commands = []

    def stub(command, **_):
        commands.append(command)
        return subprocess.CompletedProcess(command, 1, "", "SIGNOFF ERROR: stub\n")

    monkeypatch.setattr(supplystep.subprocess, "run", stub)
    output = tmp_path / "supplystep.md"
    status = supplystep.main(["--record", str(output), "--folder", str(tmp_path / "runs"), "--corner", "tt",
                              "--cpin", "2p", "--jobs", "1"])
    assert status == 1
    assert "| tt | 2pF |" in output.read_text() and "failed" in output.read_text()
    assert "cpin=2p" in commands[0]
    assert commands[0][commands[0].index("--out") + 1] == str(tmp_path / "runs" / "tt_cpin2p")


def test_measured_run_is_tabled(tmp_path, monkeypatch):
    def stub(command, **_):
        folder = tmp_path / "runs" / "tt_cpin0.5p" / "spec" / "supplystep" / "tt_cpin_0.5p"
        post_log(folder / "post.log", supplystep.FIGURES)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(supplystep.subprocess, "run", stub)
    output = tmp_path / "supplystep.md"
    status = supplystep.main(["--record", str(output), "--folder", str(tmp_path / "runs"), "--corner", "tt",
                              "--cpin", "0.5p"])
    assert status == 0
    assert "| tt | 0.5pF | 1.5000 | 1.5 | 1.5 / 1.5 | 1.5 / 1.5 | 1.50 | 1.500 | 2 | measured, 1 missing edges |" \
        in output.read_text()
