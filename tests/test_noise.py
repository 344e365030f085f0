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


def flat(density):
    return FREQUENCY, np.full_like(FREQUENCY, density)


def test_window_of_a_white_current():
    """White noise S over a window T gives sigma_Q^2 = S T / 2, then over C times the slew."""
    density, length, capacitance, slew = 10e-12, 2e-9, 100e-15, 0.25e9
    found = noise.window_jitter([flat(density)] * 8, 1e-9, 1e-9 + length, capacitance, -slew)
    assert found == pytest.approx(math.sqrt(density ** 2 * length / 2) / (capacitance * slew), rel=0.02)


def test_window_levels_add_as_power():
    """Half the levels at 2 S and half at 0 give the same charge as all at S."""
    length = 2e-9
    even = noise.window_jitter([flat(10e-12)] * 8, 0, length, 100e-15, 0.25e9)
    split = noise.window_jitter([flat(math.sqrt(2) * 10e-12)] * 4 + [flat(0.0)] * 4, 0, length, 100e-15, 0.25e9)
    assert split == pytest.approx(even, rel=1e-3)


def test_window_counts_noise_below_its_band():
    """A density that falls with frequency gives more than a white one at 1/(2 T)."""
    length = 2e-9
    falling = 10e-12 * np.sqrt(1 + 1e16 / FREQUENCY ** 2)
    found = noise.window_jitter([(FREQUENCY, falling)] * 8, 0, length, 100e-15, 0.25e9)
    at_band = 10e-12 * math.sqrt(1 + 1e16 / (1 / (2 * length)) ** 2)
    assert found > 1.1 * math.sqrt(at_band ** 2 * length / 2) / (100e-15 * 0.25e9)


@pytest.mark.parametrize("start, stop, capacitance, slew", [(2e-9, 1e-9, 1e-13, 1e8), (0, 1e-9, 0, 1e8), (0, 1e-9, 1e-13, 0)])
def test_window_without_a_decision_fails(start, stop, capacitance, slew):
    with pytest.raises(MeasurementError):
        noise.window_jitter([flat(1e-12)] * 8, start, stop, capacitance, slew)


def test_window_spectra_on_other_grids_fail():
    other = (np.geomspace(1e4, 1e10, 61), np.full(61, 1e-12))
    with pytest.raises(MeasurementError, match="grid"):
        noise.window_jitter([flat(1e-12), other], 0, 1e-9, 1e-13, 1e8)


def write_levels(folder, lines, count=8):
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    for level in range(count):
        table = np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 1e-11)])
        np.savetxt(folder / f"noise_window_{level}.dat", table, header="frequency onoise_spectrum", comments="")


def test_window_levels_from_a_log(tmp_path):
    write_levels(tmp_path, [f"window level {level} at {1e-9 + level * 1e-10:.4e} s: input 0.4 V node 0.9 V"
                            for level in range(8)])
    spectra = noise.window_spectra(tmp_path, 1e-9, 2e-9)
    assert len(spectra) == 8
    assert spectra[3][1][0] == pytest.approx(1e-11)


def test_window_level_outside_the_window_fails(tmp_path):
    write_levels(tmp_path, [f"window level {level} at {1e-9 + level * 1e-10:.4e} s: input 0.4 V node 0.9 V"
                            for level in range(8)])
    with pytest.raises(MeasurementError, match="inside the window"):
        noise.window_spectra(tmp_path, 1e-9, 1.5e-9)


@pytest.mark.parametrize("lines, message", [
    ([f"window level {level} at 1e-9 s: input 0.4 V node 0.9 V" for level in range(7)], "not 0 to 7"),
    (["window level 0 at soon s: input 0.4 V node 0.9 V"], "not a number"),
    (["window level 0 at 1e-9 s: input 0.4 V"], "not a window level"),
])
def test_garbled_or_missing_window_levels_fail(tmp_path, lines, message):
    write_levels(tmp_path, lines)
    with pytest.raises(MeasurementError, match=message):
        noise.window_levels(tmp_path)


def test_missing_window_spectrum_fails(tmp_path):
    write_levels(tmp_path, [f"window level {level} at 1e-9 s: input 0.4 V node 0.9 V" for level in range(8)], count=7)
    with pytest.raises(MeasurementError, match="missing"):
        noise.window_levels(tmp_path)


def test_totals_take_each_comparator_term_apart():
    found = {"reset": 3e-12, "current": 4e-12, "latch_buffer": 0.0, "comparator": 12e-12, "comparator_window": 0.0}
    static, window = noise.totals(found)
    assert static == pytest.approx(13e-12)
    assert window == pytest.approx(5e-12)
