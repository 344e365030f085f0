# ------------------------------------------------------------------------------
# mc.py: span and edges of one mismatch sample
# ------------------------------------------------------------------------------
"""Figures of the mc bench: patterns 0000 and 1111 in turn on one mismatch sample."""

from . import bench, edges, words
from .waves import MeasurementError, figure


def measure(record, vdd, vddd, vref):
    """Span from the second of two equal periods of 0000 and of 1111."""
    periods, pairs, settling = edges.bench_periods(record, vdd, vddd, vref, "mc", 2 * len(words.MC_PATTERNS))
    delays = {}
    for first, second in zip(pairs[0::2], pairs[1::2]):
        if first[2] != second[2] or first[2] & 0xF not in words.MC_PATTERNS:
            raise MeasurementError(f"the mc words hold {first[2] & 0xF:04b} then {second[2] & 0xF:04b}")
        if second[3].delay is not None:
            delays[second[2] & 0xF] = second[3].delay
    lines = [figure("missing_edges", edges.missing_edges(periods))]
    if settling is not None:
        lines.append(figure("settling_step_ps", settling * 1e12))
    if sorted(delays) == sorted(words.MC_PATTERNS):
        lines += [figure("delay_p0000_ns", delays[0b0000] * 1e9),
                  figure("span_ps", (delays[0b0000] - delays[0b1111]) * 1e12)]
    return lines


def main():
    return bench.run("mc", measure)


if __name__ == "__main__":
    raise SystemExit(main())
