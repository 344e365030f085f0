# ------------------------------------------------------------------------------
# noise.py: random edge jitter from .noise spectra
# ------------------------------------------------------------------------------
"""Jitter estimate of one crossing from small-signal noise, term by term.

ngspice has no periodic noise analysis, so each source is taken at a fixed operating point:
the currents into RAMP through the ramp's integration window, the reset's sampled noise on
RAMP and the comparator's input noise over the bandwidth of a crossing. The latch and
buffer term is kT/C of the output load over the output slope, an estimate without .noise.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import bench, waves
from .waves import MeasurementError, crossings, figure

BAND = (1e4, 1e10)
BOLTZMANN = 1.380649e-23
OUTPUT_LOAD = 100e-15


def window_gain(frequency, length):
    """|T sinc(f T)|^2 / T^2 of an integration over length T. Past the first null the lobes are replaced by
    their mean, 1 / (2 (pi f T)^2), because a logarithmic grid cannot resolve them."""
    product = np.asarray(frequency, float) * length
    return np.where(product < 1, np.sinc(product) ** 2, 1 / (2 * (np.pi * product) ** 2))


def band_power(frequency, density, low, high):
    """Integral of density^2 from low to high, density in units per root hertz."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasurementError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, high, 4000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.trapezoid(values, grid))


def current_jitter(frequency, current_density, length, current):
    """Seconds rms from the noise current into RAMP over a ramp of length seconds charged by current."""
    grid = np.geomspace(*BAND, 4000)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(current_density, 1e-300))))
    charge = math.sqrt(float(np.trapezoid(density ** 2 * window_gain(grid, length) * length ** 2, grid)))
    return charge / current


def output_slope(record, vdd):
    """Slope of the first CLKOUT rising edge at half the supply, in volts per second."""
    time, output = record.time, record["clkout"]
    moment = crossings(time, output, vdd / 2)
    if moment.size == 0:
        raise MeasurementError("CLKOUT never rises in the ramp transient")
    near = (time > moment[0] - 20e-12) & (time < moment[0] + 20e-12)
    if np.count_nonzero(near) < 3:
        raise MeasurementError("too few points on the CLKOUT edge")
    return float(np.polyfit(time[near], output[near], 1)[0])


def scalars(path, names):
    """Named numbers that the deck printed as 'name = value' in its log."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].lower() in names:
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                raise MeasurementError(f"{path}: {line.strip()!r} is not a number") from None
    if missing := [name for name in names if name not in found]:
        raise MeasurementError(f"{path} does not print {', '.join(missing)}")
    return found


def ramp_figures(record, vdd, vref):
    """(ramp length, slope at the crossing, crossing to comparator output) from a transient of one ramp.

    The delay ends at the comparator's own output (SET), not at the latch, because the latch and
    buffer add no input noise. A shorter delay gives the wider band, so the estimate errs high.
    """
    time, ramp = record.time, record["ramp"]
    release = crossings(time, record["rst"], vdd / 2, rising=False)
    rising = crossings(time, ramp - vref, 0.0)
    output = crossings(time, record["set"], vdd / 2)
    if release.size == 0 or rising.size == 0:
        raise MeasurementError("the ramp transient holds no release and crossing")
    crossing = rising[rising > release[0]]
    decided = output[output > release[0]]
    if crossing.size == 0 or decided.size == 0:
        raise MeasurementError("the ramp never crosses VREF after its release, or the comparator never trips")
    before = (time > crossing[0] - 1e-9) & (time < crossing[0])
    slope = np.polyfit(time[before], ramp[before], 1)[0]
    if slope <= 0:
        raise MeasurementError("the ramp falls at its crossing")
    return crossing[0] - release[0], slope, decided[0] - crossing[0]


def terms(folder, vdd, temperature):
    """Each jitter term in seconds rms, with the ramp figures that scale them."""
    folder = Path(folder)
    bench.check_log(folder / "run.log")
    ramp = waves.read(folder / "noise_ramp.dat")
    length, slope, delay = ramp_figures(ramp, vdd, float(np.median(ramp["vref"])))
    current = waves.read(folder / "noise_current.dat", "frequency")
    reset = waves.read(folder / "noise_reset.dat", "frequency")
    comparator = waves.read(folder / "noise_comp.dat", "frequency")
    charging = scalars(folder / "run.log", ["charge_current"])["charge_current"]
    if charging <= 0:
        raise MeasurementError(f"the charging current is {charging:.4g} A")

    found = {
        "reset": math.sqrt(band_power(reset.columns["frequency"], reset["onoise_spectrum"], *BAND)) / slope,
        "current": current_jitter(current.columns["frequency"], current["onoise_spectrum"], length, charging),
        "comparator": math.sqrt(band_power(comparator.columns["frequency"], comparator["inoise_spectrum"],
                                           BAND[0], 1 / (2 * delay))) / slope,
        "latch_buffer": math.sqrt(BOLTZMANN * (temperature + 273.15) / OUTPUT_LOAD) / output_slope(ramp, vdd),
    }
    return found, {"ramp_time_ns": length * 1e9, "slope_mv_per_ns": slope * 1e-6, "comp_delay_ns": delay * 1e9,
                   "charge_current_ua": charging * 1e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found, ramp = terms(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    lines = [figure(f"{name}_ps", value * 1e12) for name, value in found.items()]
    lines += [figure(name, value) for name, value in ramp.items()]
    lines.append(figure("jitter_rms_ps", math.sqrt(sum(value ** 2 for value in found.values())) * 1e12))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
