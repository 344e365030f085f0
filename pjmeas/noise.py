# ------------------------------------------------------------------------------
# noise.py: random edge jitter from .noise spectra
# ------------------------------------------------------------------------------
"""Jitter estimate of one crossing from small-signal noise, term by term.

ngspice has no periodic noise analysis, so each source is taken at a fixed operating point:
the currents into RAMP through the ramp's integration window, the reset's sampled noise on
RAMP and the comparator's input noise over the bandwidth of a crossing. The latch and
buffer term is kT/C of the output load over the output slope, an estimate without .noise.

The comparator is also taken along its decision (the window estimate): the noise current
into its decision node, held at its transient voltage at each input level from the static
trip to the inverter's trip, is integrated as charge through the window of the decision and
divided by the node's capacitance times its slew rate at the inverter's trip. The jitter is
the larger of the two totals.
"""

import math
import os
import re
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


def on_grid(frequency, density, low, high):
    """A logarithmic grid from low to high and the density interpolated onto it, on a log scale."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasurementError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, high, 4000)
    return grid, np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def band_power(frequency, density, low, high):
    """Integral of density^2 from low to high, density in units per root hertz."""
    grid, values = on_grid(frequency, density, low, high)
    return float(np.trapezoid(values ** 2, grid))


def window_charge(frequency, current_density, length):
    """Coulombs rms of a noise current, in amperes per root hertz, integrated over length seconds."""
    grid, density = on_grid(frequency, current_density, *BAND)
    return math.sqrt(float(np.trapezoid(density ** 2 * window_gain(grid, length) * length ** 2, grid)))


def current_jitter(frequency, current_density, length, current):
    """Seconds rms from the noise current into RAMP over a ramp of length seconds charged by current."""
    return window_charge(frequency, current_density, length) / current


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


WINDOW_LINE = re.compile(r"^window level (\d+) at (\S+) s: input (\S+) V node (\S+) V$")
WINDOW_LEVELS = 8


def window_levels(folder):
    """(moment, record of the noise current spectrum) of each window level, in order."""
    folder = Path(folder)
    found = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if not line.startswith("window level"):
            continue
        match = WINDOW_LINE.match(line.strip())
        if match is None:
            raise MeasurementError(f"{folder / 'run.log'}: {line.strip()!r} is not a window level")
        try:
            moment = float(match[2])
        except ValueError:
            raise MeasurementError(f"{folder / 'run.log'}: {line.strip()!r} has a moment that is not a number") from None
        found[int(match[1])] = (moment, waves.read(folder / f"noise_window_{match[1]}.dat", "frequency"))
    if sorted(found) != list(range(WINDOW_LEVELS)):
        raise MeasurementError(f"{folder / 'run.log'} holds window levels {sorted(found)}, not 0 to {WINDOW_LEVELS - 1}")
    return [found[level] for level in range(WINDOW_LEVELS)]


def window_spectra(folder, start, stop):
    """(frequency, density) of each window level, after checking that its moments lie in the window."""
    levels = window_levels(folder)
    moments = [moment for moment, _ in levels]
    if min(moments) < start or max(moments) > stop or moments != sorted(moments):
        raise MeasurementError("the window levels are not in order inside the window")
    return [(record.columns["frequency"], record["onoise_spectrum"]) for _, record in levels]


def window_jitter(spectra, start, stop, capacitance, slew):
    """Seconds rms from the decision node's noise current integrated as charge over start to stop.

    spectra holds (frequency, density in amperes per root hertz) of each level, each standing for
    an equal share of the window, so their mean power density is integrated through the window.
    """
    if not stop > start:
        raise MeasurementError(f"the decision window runs from {start:.4g} to {stop:.4g} s")
    if capacitance <= 0 or slew == 0:
        raise MeasurementError(f"the decision node has {capacitance:.4g} F and a slew of {slew:.4g} V/s")
    if not spectra:
        raise MeasurementError("the decision window holds no level")
    frequency = np.asarray(spectra[0][0], float)
    if any(len(level) != len(frequency) or not np.allclose(level, frequency) for level, _ in spectra):
        raise MeasurementError("the window levels' spectra are not on one frequency grid")
    mean = np.sqrt(np.mean([np.asarray(density, float) ** 2 for _, density in spectra], axis=0))
    return window_charge(frequency, mean, stop - start) / (capacitance * abs(slew))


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
    printed = scalars(folder / "run.log", ["charge_current", "window_start", "window_stop", "window_slew", "window_cap"])
    charging = printed["charge_current"]
    if charging <= 0:
        raise MeasurementError(f"the charging current is {charging:.4g} A")

    found = {
        "reset": math.sqrt(band_power(reset.columns["frequency"], reset["onoise_spectrum"], *BAND)) / slope,
        "current": current_jitter(current.columns["frequency"], current["onoise_spectrum"], length, charging),
        "comparator": math.sqrt(band_power(comparator.columns["frequency"], comparator["inoise_spectrum"],
                                           BAND[0], 1 / (2 * delay))) / slope,
        "comparator_window": window_jitter(window_spectra(folder, printed["window_start"], printed["window_stop"]),
                                           printed["window_start"], printed["window_stop"], printed["window_cap"],
                                           printed["window_slew"]),
        "latch_buffer": math.sqrt(BOLTZMANN * (temperature + 273.15) / OUTPUT_LOAD) / output_slope(ramp, vdd),
    }
    return found, {"ramp_time_ns": length * 1e9, "slope_mv_per_ns": slope * 1e-6, "comp_delay_ns": delay * 1e9,
                   "charge_current_ua": charging * 1e6,
                   "window_ns": (printed["window_stop"] - printed["window_start"]) * 1e9,
                   "window_cap_ff": printed["window_cap"] * 1e15}


def totals(found):
    """Root sum of squares with the static comparator term, and with the window term, in seconds."""
    common = [found[name] ** 2 for name in ("reset", "current", "latch_buffer")]
    return (math.sqrt(sum(common) + found["comparator"] ** 2),
            math.sqrt(sum(common) + found["comparator_window"] ** 2))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found, ramp = terms(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    static, window = totals(found)
    lines = [figure(f"{name}_ps", value * 1e12) for name, value in found.items()]
    lines += [figure(name, value) for name, value in ramp.items()]
    lines += [figure("jitter_static_ps", static * 1e12), figure("jitter_window_ps", window * 1e12),
              figure("jitter_rms_ps", max(static, window) * 1e12)]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
