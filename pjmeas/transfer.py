# ------------------------------------------------------------------------------
# transfer.py: delay against ones per period
# ------------------------------------------------------------------------------
"""Figures of the transfer bench: the 16 fixed patterns on the whole circuit."""

import numpy as np

from . import bench, edges
from .waves import MeasurementError, crossings, figure

SETTLING = 3
PATTERNS = 16


def pattern_delays(pairs):
    """Mean delay in seconds of each pattern word that gave one edge."""
    delays = {}
    for _, mode, word, period in pairs:
        if mode == 1 and period.delay is not None:
            delays.setdefault(word & 0xF, []).append(period.delay)
    return {word: float(np.mean(found)) for word, found in delays.items()}


def span(delays):
    """Delay with no ones less delay with four ones."""
    if 0b0000 not in delays or 0b1111 not in delays:
        raise MeasurementError("the span needs patterns 0000 and 1111")
    return delays[0b0000] - delays[0b1111]


def least_step(delays):
    """Least (delay of any count-k pattern) - (delay of any count-k+1 pattern), k from 0 to 3."""
    by_count = {}
    for word, delay in delays.items():
        by_count.setdefault(edges.pattern_count(word), []).append(delay)
    if sorted(by_count) != [0, 1, 2, 3, 4]:
        raise MeasurementError(f"the step needs patterns of every count from 0 to 4, not {sorted(by_count)}")
    return min(min(by_count[count]) - max(by_count[count + 1]) for count in range(4))


def ramp_timing(record, periods, vdd, vref):
    """(end of ramp, latch set, next release, crossing to latch or None) in seconds for each period with one edge.

    The ramp ends at its crossing of VREF, or where the latch set if the comparator tripped below VREF.
    """
    time = record.time
    rising = crossings(time, record["ramp"] - vref, 0.0)
    latch_set = crossings(time, record["rst"], vdd / 2)
    release = crossings(time, record["rst"], vdd / 2, rising=False)
    found = []
    for period in periods:
        if period.delay is None:
            continue
        crossing = rising[(rising >= period.start) & (rising < period.edges[0])]
        latched = latch_set[(latch_set >= period.start) & (latch_set <= period.edges[0])]
        after = release[release > period.edges[0]]
        if latched.size == 0 or after.size == 0:
            raise MeasurementError(f"the record ends before the ramp after period {period.index} is released")
        end = float(crossing[-1]) if crossing.size else float(latched[-1])
        delay = float(latched[-1] - crossing[-1]) if crossing.size else None
        found.append((end, float(latched[-1]), float(after[0]), delay))
    return found


def measure(record, vdd, vddd, vref):
    periods, pairs = edges.bench_periods(record, vdd, vddd, vref, "transfer", SETTLING, PATTERNS)
    delays = pattern_delays(pairs)
    timing = ramp_timing(record, [period for *_, period in pairs], vdd, vref)

    latch_delays = [delay for *_, delay in timing if delay is not None]
    lines = [figure("missing_edges", edges.missing_edges(periods))]
    if timing:
        lines.append(figure("margin_ns", min(release - end for end, _, release, _ in timing) * 1e9))
        lines.append(figure("reset_time_ns", min(release - latched for _, latched, release, _ in timing) * 1e9))
    if latch_delays:
        lines.append(figure("comp_delay_ns", max(latch_delays) * 1e9))
    lines += [figure(f"delay_p{word:04b}_ns", delays[word] * 1e9) for word in sorted(delays)]
    if len(delays) == PATTERNS:
        lines += [figure("span_ps", span(delays) * 1e12), figure("min_step_ps", least_step(delays) * 1e12)]
    return lines


def main():
    return bench.run("transfer", measure)


if __name__ == "__main__":
    raise SystemExit(main())
