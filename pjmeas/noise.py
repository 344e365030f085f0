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
trip to the output's trip, is integrated as charge and divided by the node's capacitance
times its slew rate at the threshold. The jitter is the larger of the two totals.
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


WINDOW_LINE = re.compile(r"^window level (\d+) at (\S+) s: input (\S+) V node (\S+) V density (\S+) A/rtHz$")
WINDOW_LEVELS = 8


def window_levels(path):
    """(moment, noise current density in A per root hertz) of each window level, in order."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if not line.startswith("window level"):
            continue
        match = WINDOW_LINE.match(line.strip())
        if match is None:
            raise MeasurementError(f"{path}: {line.strip()!r} is not a window level")
        try:
            found[int(match[1])] = (float(match[2]), float(match[5]))
        except ValueError:
            raise MeasurementError(f"{path}: {line.strip()!r} holds a word that is not a number") from None
    if sorted(found) != list(range(WINDOW_LEVELS)):
        raise MeasurementError(f"{path} holds window levels {sorted(found)}, not 0 to {WINDOW_LEVELS - 1}")
    return [found[level] for level in range(WINDOW_LEVELS)]


def window_jitter(levels, start, stop, capacitance, slew):
    """Seconds rms from the decision node's noise current integrated as charge over start to stop.

    Each level stands for an equal share of the window: sigma_Q^2 = 1/2 sum(S_i dt), S_i one-sided.
    """
    if not stop > start:
        raise MeasurementError(f"the decision window runs from {start:.4g} to {stop:.4g} s")
    if capacitance <= 0 or slew == 0:
        raise MeasurementError(f"the decision node has {capacitance:.4g} F and a slew of {slew:.4g} V/s")
    moments = [moment for moment, _ in levels]
    if min(moments) < start or max(moments) > stop or moments != sorted(moments):
        raise MeasurementError("the window levels are not in order inside the window")
    share = (stop - start) / len(levels)
    charge = math.sqrt(0.5 * sum(density ** 2 * share for _, density in levels))
    return charge / (capacitance * abs(slew))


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
        "comparator_window": window_jitter(window_levels(folder / "run.log"), printed["window_start"],
                                           printed["window_stop"], printed["window_cap"], printed["window_slew"]),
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
