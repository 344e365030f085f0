# ------------------------------------------------------------------------------
# transfer.py: delay against ones per period
# ------------------------------------------------------------------------------
"""Figures of the transfer bench: the 16 fixed patterns on the whole circuit."""

import numpy as np

from . import bench, edges, words
from .waves import MeasurementError, crossings, figure, value_at

PATTERNS = len(words.TRANSFER_PATTERNS)
MEASURED = 2 * PATTERNS + 2 * len(words.MEMORY_PREDECESSORS)
RELEASE_LEAD = 0.1e-9
RAMP_LOW = 0.1
RAMP_HIGH = 0.35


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


def counts(delays, figure_name):
    """Delays grouped by the count of ones of their pattern, every count from 0 to 4 present."""
    found = {}
    for word, delay in delays.items():
        found.setdefault(edges.pattern_count(word), []).append(delay)
    if sorted(found) != [0, 1, 2, 3, 4]:
        raise MeasurementError(f"the {figure_name} needs patterns of every count from 0 to 4, not {sorted(found)}")
    return found


def least_step(delays):
    """Least (delay of any count-k pattern) - (delay of any count-k+1 pattern), k from 0 to 3."""
    by_count = counts(delays, "step")
    return min(min(by_count[count]) - max(by_count[count + 1]) for count in range(4))


def bow(delays):
    """Largest deviation of a count's mean delay from the line through counts 0 and 4, in seconds."""
    means = {count: float(np.mean(found)) for count, found in counts(delays, "bow").items()}
    return max(abs(means[count] - (means[0] + (means[4] - means[0]) * count / 4)) for count in (1, 2, 3))


def memory(pairs):
    """Delay of the memory pattern after each predecessor that gave one edge, in seconds."""
    found = {}
    for first, second in zip(pairs[0::2], pairs[1::2]):
        predecessor, pattern, period = first[2] & 0xF, second[2] & 0xF, second[3]
        if pattern != words.MEMORY_PATTERN or predecessor not in words.MEMORY_PREDECESSORS:
            raise MeasurementError(f"the memory periods hold {predecessor:04b} then {pattern:04b}")
        if period.delay is not None:
            found[predecessor] = period.delay
    return found


def reset_residual(record, periods, vddd):
    """Largest |RAMP - floor| in volts just before each release, RELEASE_LEAD ahead of CLR's rising edge.

    The floor is a second ramp block held in reset with its own I_DC, so it rests at I_DC R_on.
    From CLR's edge on, its coupling and the switch turning off move RAMP by far more.
    """
    time = record.time
    releases = [moment - RELEASE_LEAD for moment in crossings(time, record["clr"], vddd / 10)
                if any(period.start <= moment < period.stop for period in periods)]
    if not releases:
        raise MeasurementError("CLR never rises inside the measured periods")
    return max(abs(value_at(time, record["ramp"], moment) - value_at(time, record["floor"], moment))
               for moment in releases)


def ramp_capacitance(record, period, low=RAMP_LOW, high=RAMP_HIGH):
    """Farads on RAMP from a period with no ones: I_DC times the time from low to high over high - low.

    I_DC is the current of the floor's own mirror leg, the same leg at the same corner.
    """
    time, ramp = record.time, record["ramp"]
    inside = (time >= period.start) & (time < period.edges[0])
    first = crossings(time[inside], ramp[inside], low)
    second = crossings(time[inside], ramp[inside], high)
    if first.size != 1 or second.size != 1:
        raise MeasurementError(f"RAMP does not rise once through {low} V and {high} V in period {period.index}")
    current = float(np.median(record["idc"]))
    if current <= 0:
        raise MeasurementError(f"the floor's I_DC is {current:.4g} A")
    return current * float(second[0] - first[0]) / (high - low)


def ramp_timing(record, periods, vdd, vref):
    """(end of ramp, latch set, next release, crossing to latch or None) in seconds for each period with one edge.

    The ramp ends at its crossing of VREF, or where the latch set if the comparator tripped below VREF.
    """
    time = record.time
    latch_set = crossings(time, record["rst"], vdd / 2)
    release = crossings(time, record["rst"], vdd / 2, rising=False)
    found = []
    for period in periods:
        if period.delay is None:
            continue
        crossing = edges.ramp_crossing(record, period, vref)
        latched = latch_set[(latch_set >= period.start) & (latch_set <= period.edges[0])]
        after = release[release > period.edges[0]]
        if latched.size == 0 or after.size == 0:
            raise MeasurementError(f"the record ends before the ramp after period {period.index} is released")
        end = period.start + crossing if crossing is not None else float(latched[-1])
        delay = float(latched[-1]) - end if crossing is not None else None
        found.append((end, float(latched[-1]), float(after[0]), delay))
    return found


def measure(record, vdd, vddd, vref):
    periods, pairs, settling = edges.bench_periods(record, vdd, vddd, vref, "transfer", MEASURED)
    sweep, memory_pairs = pairs[:2 * PATTERNS], pairs[2 * PATTERNS:]
    measured = [period for *_, period in pairs]
    delays = pattern_delays(sweep[1::2])
    timing = ramp_timing(record, measured, vdd, vref)

    latch_delays = [delay for *_, delay in timing if delay is not None]
    lines = [figure("missing_edges", edges.missing_edges(periods))]
    if settling is not None:
        lines.append(figure("settling_step_ps", settling * 1e12))
    if timing:
        lines.append(figure("margin_ns", min(release - end for end, _, release, _ in timing) * 1e9))
        lines.append(figure("reset_time_ns", min(release - latched for _, latched, release, _ in timing) * 1e9))
    if latch_delays:
        lines.append(figure("comp_delay_ns", max(latch_delays) * 1e9))
    lines.append(figure("reset_residual_uv", reset_residual(record, measured, vddd) * 1e6))
    lines += [figure(f"delay_p{word:04b}_ns", delays[word] * 1e9) for word in sorted(delays)]
    empty = [period for _, _, word, period in sweep[1::2] if word & 0xF == 0 and period.delay is not None]
    if empty:
        lines.append(figure("ramp_cap_pf", ramp_capacitance(record, empty[0]) * 1e12))
    if len(delays) == PATTERNS:
        lines += [figure("span_ps", span(delays) * 1e12), figure("min_step_ps", least_step(delays) * 1e12),
                  figure("bow_ps", bow(delays) * 1e12)]
    after = memory(memory_pairs)
    if sorted(after) == sorted(words.MEMORY_PREDECESSORS):
        change = after[0b1111] - after[0b0000]
        lines += [figure("memory_signed_ps", change * 1e12), figure("memory_ps", abs(change) * 1e12)]
    return lines


def main():
    return bench.run("transfer", measure)


if __name__ == "__main__":
    raise SystemExit(main())
