# ------------------------------------------------------------------------------
# test_noise.py: jitter integration on known spectra
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import synthetic
from pjmeas import noise
from pjmeas.waves import MeasurementError

FREQUENCY = np.geomspace(1e4, 1e10, 121)


def test_band_power_of_a_flat_density():
    assert noise.band_power(FREQUENCY, np.full_like(FREQUENCY, 2.0), 1e4, 1e6) == pytest.approx(4 * (1e6 - 1e4), rel=1e-3)


def test_band_must_be_covered():
    with pytest.raises(MeasurementError, match="covers"):
        noise.band_power(FREQUENCY, np.ones_like(FREQUENCY), 1e3, 1e6)


def test_white_current_through_the_window():
    """White noise S integrated over T gives a charge variance of S T / 2."""
    density, length, current = 1e-12, 15e-9, 27e-6
    found = noise.current_jitter(FREQUENCY, np.full_like(FREQUENCY, density), length, current)
    assert found == pytest.approx(math.sqrt(density ** 2 * length / 2) / current, rel=0.02)


def test_longer_window_gives_more_jitter():
    density = np.full_like(FREQUENCY, 1e-12)
    assert noise.current_jitter(FREQUENCY, density, 30e-9, 27e-6) > 1.3 * noise.current_jitter(FREQUENCY, density, 15e-9, 27e-6)


def test_ramp_figures_of_a_known_ramp():
    record = synthetic.record([(0,) * 8] * 3, [None, 14e-9, 14e-9])
    length, slope, delay = noise.ramp_figures(record, 1.2, 0.4)
    release = 20e-9 - 1.25e-9 + synthetic.LATCH_DELAY / 2
    crossing = 20e-9 + 14e-9 - synthetic.LATCH_DELAY
    assert length == pytest.approx(crossing - release, abs=20e-12)
    assert slope == pytest.approx(0.4 / (crossing - release), rel=0.01)
    assert delay == pytest.approx(synthetic.SET_DELAY, abs=20e-12)


def test_scalars_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("charge_current = 2.8e-05\nother = 1\n")
    assert noise.scalars(log, ["charge_current"]) == {"charge_current": 2.8e-5}
    log.write_text("charge_current = lots\n")
    with pytest.raises(MeasurementError, match="not a number"):
        noise.scalars(log, ["charge_current"])
    log.write_text("other = 1\n")
    with pytest.raises(MeasurementError, match="does not print"):
        noise.scalars(log, ["charge_current"])
