# ------------------------------------------------------------------------------
# test_powerup.py: settling time on made-up periods
# ------------------------------------------------------------------------------
import pytest

from pjmeas import edges, powerup
from pjmeas.waves import MeasurementError

PERIOD = 20e-9
FINAL = 14.5e-9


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
