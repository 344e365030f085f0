# ------------------------------------------------------------------------------
# mc.py: span and edges of one mismatch sample
# ------------------------------------------------------------------------------
"""Figures of the mc bench: patterns 0000 and 1111 in turn on one mismatch sample."""

import numpy as np

from . import bench, edges
from .waves import MeasurementError, figure

SETTLING = 1
PATTERN_PERIODS = 6


def measure(record, vdd, vddd, vref):
    periods, pairs = edges.bench_periods(record, vdd, vddd, vref, "mc", SETTLING, PATTERN_PERIODS)
    delays = {0b0000: [], 0b1111: []}
    for _, mode, word, period in pairs:
        if mode != 1 or word & 0xF not in delays:
            raise MeasurementError(f"the mc words hold {word:04b}, not only 0000 and 1111")
        if period.delay is not None:
            delays[word & 0xF].append(period.delay)
    lines = [figure("missing_edges", edges.missing_edges(periods))]
    if delays[0b0000] and delays[0b1111]:
        lines += [figure("delay_p0000_ns", np.mean(delays[0b0000]) * 1e9),
                  figure("span_ps", (np.mean(delays[0b0000]) - np.mean(delays[0b1111])) * 1e12)]
    return lines


def main():
    return bench.run("mc", measure)


if __name__ == "__main__":
    raise SystemExit(main())
