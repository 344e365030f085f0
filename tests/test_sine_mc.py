# ------------------------------------------------------------------------------
# test_sine_mc.py: tone, power and mismatch figures on made-up records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import synthetic
from pjmeas import mc, sine, words
from pjmeas.waves import MeasurementError

BASE = 14.0e-9


def sine_record(amplitude, power=0.12e-3, drop=None):
    sequence = words.words("sine")
    count = len(sequence) + 2
    delays = [None] + [BASE] * (count - 1)
    for index in range(words.SETTLING, len(sequence)):
        delays[index + 1] = BASE + amplitude * np.sin(2 * np.pi * (index - words.SETTLING) / 64 + 0.3)
    if drop is not None:
        delays[drop] = None
    steer = [(1, 0, 1, 0, 0, 0, 0, 0)] * count
    return synthetic.record(steer, delays, power=power)


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_tone_peak_to_peak_is_twice_the_amplitude():
    found = figures(sine.measure(sine_record(150e-12), 1.2, 1.2, 0.4))
    assert found["tone_pp_ps"] == pytest.approx(300, abs=0.5)
    assert found["missing_edges"] == 0


def test_tone_fit_ignores_a_missing_edge_but_counts_it():
    found = figures(sine.measure(sine_record(150e-12, drop=words.SETTLING + 10), 1.2, 1.2, 0.4))
    assert found["tone_pp_ps"] == pytest.approx(300, abs=0.5)
    assert found["missing_edges"] == 1


def test_power_in_milliwatts():
    found = figures(sine.measure(sine_record(150e-12, power=0.25e-3), 1.2, 1.2, 0.4))
    assert found["analog_mw"] == pytest.approx(0.25, rel=1e-6)


def test_power_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="sign"):
        sine.measure(sine_record(150e-12, power=-0.12e-3), 1.2, 1.2, 0.4)


def test_tone_fit_of_a_known_sine():
    phases = 2 * np.pi * np.arange(64) / 64
    amplitude, mean = sine.tone(5.0 + 2.0 * np.cos(phases - 1.0), phases)
    assert (amplitude, mean) == pytest.approx((2.0, 5.0))


def mc_record(high, low, shift=0):
    sequence = words.words("mc")
    count = len(sequence) + 2
    steer = [(0,) * 8] * count
    delays = [None] + [high] * (count - 1)
    for index, (_, word) in enumerate(sequence):
        period = index + 1
        if period + shift < count:
            steer[period + shift] = tuple((word >> slot) & 1 for slot in range(4)) + (0,) * 4
        delays[period] = low if word & 0xF == 0b1111 else high
    return synthetic.record(steer, delays)


def test_mc_span():
    found = figures(mc.measure(mc_record(14.0e-9, 13.63e-9), 1.2, 1.2, 0.4))
    assert found["span_ps"] == pytest.approx(370, abs=0.5)
    assert found["delay_p0000_ns"] == pytest.approx(14.0, abs=1e-3)


def test_mc_shifted_record_fails():
    with pytest.raises(MeasurementError, match="not aligned"):
        mc.measure(mc_record(14.0e-9, 13.63e-9, shift=1), 1.2, 1.2, 0.4)


def test_mc_edge_without_a_ramp_is_missing():
    """A latch set again after CLR, with RAMP held in reset, gives an edge early in the period."""
    sequence = words.words("mc")
    count = len(sequence) + 2
    delays = [None] + [14.0e-9] * (count - 1)
    steer = [(0,) * 8] * count
    for index, (_, word) in enumerate(sequence):
        steer[index + 1] = tuple((word >> slot) & 1 for slot in range(4)) + (0,) * 4
        delays[index + 1] = 13.63e-9 if word & 0xF == 0b1111 else 14.0e-9
    delays[4] = None
    record = synthetic.record(steer, delays, extra_edges=[synthetic.RESET_TIME + 4 * 20e-9 + 1e-9])
    found = figures(mc.measure(record, 1.2, 1.2, 0.4))
    assert found["missing_edges"] == 1
    assert found["span_ps"] == pytest.approx(370, abs=0.5)


def test_lost_edges_are_counted_without_a_tone():
    count = len(words.words("sine")) + 2
    record = synthetic.record([(1, 0, 1, 0, 0, 0, 0, 0)] * count, [None] * count)
    found = figures(sine.measure(record, 1.2, 1.2, 0.4))
    assert "tone_pp_ps" not in found
    assert found["missing_edges"] == count - 1
