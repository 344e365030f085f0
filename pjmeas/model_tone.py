# ------------------------------------------------------------------------------
# model_tone.py: a chosen tone through the real-number model
# ------------------------------------------------------------------------------
"""Run the model on a tone of a given amplitude and rate, and plot the delay spectrum."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import model, model_runs, model_spectrum
from .waves import MeasurementError, figure

RECORD = 262144


def plot(path, delays, rate, levels, amplitude):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    magnitude = model_spectrum.spectrum(delays)
    tone_bin = len(delays) // rate
    tone = model_spectrum.line(magnitude, tone_bin)
    frequency = np.arange(magnitude.size) / len(delays)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude / tone)

    canvas, axes = plt.subplots(figsize=(9, 5))
    axes.plot(frequency[1:], level[1:], linewidth=0.5, color="tab:blue")
    axes.plot(frequency[tone_bin], 0.0, "v", color="tab:red", label=f"tone, {amplitude:.0%} of full scale at 1/{rate}")
    for order, found in levels.items():
        axes.plot(order * tone_bin / len(delays), found, "v", color="tab:orange")
        axes.annotate(f"H{order} {found:.1f} dBc", (order * tone_bin / len(delays), found), textcoords="offset points",
                      xytext=(-30, 14 * (order - 1)), fontsize=8, arrowprops={"arrowstyle": "-", "linewidth": 0.5})
    axes.set_xscale("log")
    axes.set_ylim(-140, 10)
    axes.set_xlabel("frequency / output rate")
    axes.set_ylabel("delay spectrum (dBc)")
    axes.set_title(f"Delay spectrum from the model, {len(delays)} periods, rectangular window")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    canvas.tight_layout()
    canvas.savefig(path, dpi=120)
    plt.close(canvas)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pjmeas.model_tone", description="a tone through the model")
    parser.add_argument("--amplitude", type=float, default=0.8, help="tone amplitude as a share of full scale")
    parser.add_argument("--rate", type=int, default=model.TONE_RATE, help="output periods per tone cycle")
    parser.add_argument("--params", type=Path, required=True, help="model parameter file")
    parser.add_argument("--out", type=Path, required=True, help="folder for the spectrum and the model's files")
    arguments = parser.parse_args(argv)

    try:
        if not 0 < arguments.amplitude <= 1:
            raise MeasurementError(f"the amplitude {arguments.amplitude} is not within 0 to 1 of full scale")
        if not 6 <= arguments.rate <= RECORD // 16:
            raise MeasurementError(f"the rate 1/{arguments.rate} leaves no room for the 5th harmonic")
        model.read_parameters(arguments.params)
        cycles = RECORD // arguments.rate
        arguments.out.mkdir(parents=True, exist_ok=True)
        sequence = model.tone_sequence(arguments.amplitude, arguments.rate, cycles)
        image = model_runs.compile_model(arguments.out)
        out = model_runs.run_model(image, arguments.params.resolve(), model_runs.write_words(arguments.out / "tone.words", sequence),
                                   arguments.out / "tone.delays")
        delays = model.tone_delays(model.read_delays(out), sequence, arguments.rate, cycles)
        _, levels = model_spectrum.harmonic_levels(delays, arguments.rate)
        plot(arguments.out / "spectrum.png", delays, arguments.rate, levels, arguments.amplitude)
    except MeasurementError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1

    print(figure("tone_amplitude_ps", model_spectrum.tone_amplitude(delays, arguments.rate)), "(from the model)")
    for order, level in levels.items():
        print(figure(f"harmonic_{order}_dbc", level if math.isfinite(level) else -999.0), "(from the model)")
    print(f"spectrum: {arguments.out / 'spectrum.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
