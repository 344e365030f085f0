# ------------------------------------------------------------------------------
# plots.py: datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
"""Draw the transfer curve at every corner and the injected tone at tt.

Usage: python3 -m pjmeas.plots RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is a sign-off run's
output (build/signoff/poise_jitter). The PNG files are generated; rerun after a run that moves them.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import edges, sine, words  # noqa: E402
from .waves import MeasurementError, read  # noqa: E402

CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_hot": 1.32}


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


def transfer_plot(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        found = figures(run / "spec" / "transfer" / corner / "post.log")
        points = sorted((edges.pattern_count(int(name[7:11], 2)), value)
                        for name, value in found.items() if name.startswith("delay_p"))
        base = found["delay_p0000_ns"]
        axes.plot([count for count, _ in points], [(value - base) * 1e3 for _, value in points], "o-", ms=3, label=corner)
    axes.set_xlabel("ones per period")
    axes.set_ylabel("delay change (ps)")
    axes.set_xticks(range(5))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Transfer, 16 patterns, ramp, steered cell and comparator extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")


def tone_plot(run, out):
    record = read(run / "spec" / "sine" / "tt" / "sine.dat")
    _, pairs, _ = edges.bench_periods(record, CORNERS["tt"], CORNERS["tt"], 0.4, "sine", sine.TONE_PERIODS)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot([index - words.SETTLING for index, *_ in pairs],
              [period.delay * 1e9 if period.delay else float("nan") for *_, period in pairs], ".-", ms=4)
    axes.set_xlabel("output period")
    axes.set_ylabel("edge delay (ns)")
    axes.grid(alpha=0.3)
    axes.set_title("80% tone at 1/64 of the output rate, tt, drawn blocks extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tone.png")


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = map(Path, arguments)
    try:
        transfer_plot(run, out)
        tone_plot(run, out)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
