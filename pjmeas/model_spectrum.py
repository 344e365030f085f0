# ------------------------------------------------------------------------------
# model_spectrum.py: harmonics of the injected tone
# ------------------------------------------------------------------------------
"""Line spectrum of a per-period delay sequence, rectangular window."""

import math

import numpy as np

from .waves import MeasurementError

HARMONICS = (2, 3, 4, 5)
REACH = 2


def spectrum(delays):
    """Magnitude of each bin of the delay sequence with its mean removed, rectangular window."""
    values = np.asarray(delays, float)
    if values.ndim != 1 or values.size < 16:
        raise MeasurementError("a spectrum needs a sequence of at least 16 delays")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the delay sequence holds nan or inf")
    return np.abs(np.fft.rfft(values - values.mean()))


def line(magnitude, centre, reach=REACH):
    """Largest magnitude within reach bins of centre, so a line that moved off its bin still counts."""
    if centre - reach < 1 or centre + reach >= magnitude.size:
        raise MeasurementError(f"bins {centre - reach} to {centre + reach} are outside the spectrum")
    return float(np.max(magnitude[centre - reach:centre + reach + 1]))


def harmonic_levels(delays, rate, orders=HARMONICS, reach=REACH):
    """(tone bin, {harmonic: dBc}) of a tone at 1/rate of the sequence's rate.

    The record must hold a whole number of tone cycles, so the tone sits on one bin.
    """
    count = len(delays)
    if rate < 2 or count % rate:
        raise MeasurementError(f"{count} periods are not a whole number of cycles of 1/{rate}")
    magnitude = spectrum(delays)
    tone_bin = count // rate
    tone = line(magnitude, tone_bin, reach)
    if tone <= 0:
        raise MeasurementError("the sequence holds no tone")
    found = {}
    for order in orders:
        level = line(magnitude, order * tone_bin, reach)
        found[order] = 20 * math.log10(level / tone) if level > 0 else -math.inf
    return tone_bin, found


def worst_harmonic(levels):
    """(order, dBc) of the largest harmonic in harmonic_levels' {harmonic: dBc}."""
    order = max(levels, key=levels.get)
    return order, levels[order]


def tone_amplitude(delays, rate, reach=REACH):
    """Amplitude of the tone line in the units of the delays."""
    magnitude = spectrum(delays)
    return 2 * line(magnitude, len(delays) // rate, reach) / len(delays)
