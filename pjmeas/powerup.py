# ------------------------------------------------------------------------------
# powerup.py: time from power-up to a settled delay
# ------------------------------------------------------------------------------
"""Figures of the powerup bench: supplies ramped from zero, one repeated pattern."""

import numpy as np

from . import bench, edges, words
from .waves import MeasurementError, figure

WITHIN = 1e-12
FINAL = 3


def settle_time(periods):
    """(start of the first period from which every delay is within WITHIN of the final one, final delay).

    The final delay is the mean of the last FINAL periods, whose last two must agree within edges.SETTLED.
    """
    if len(periods) < FINAL + 1:
        raise MeasurementError(f"the record holds {len(periods)} periods, too few to judge settling")
    last = [period.delay for period in periods[-FINAL:]]
    if None in last:
        raise MeasurementError("one of the last periods gave no single edge")
    if abs(last[-1] - last[-2]) > edges.SETTLED:
        raise MeasurementError(f"the delay still moves by {(last[-1] - last[-2]) * 1e12:.3f} ps at the end of the record")
    final = float(np.mean(last))
    first = len(periods)
    for index in reversed(range(len(periods))):
        delay = periods[index].delay
        if delay is None or abs(delay - final) > WITHIN:
            break
        first = index
    return periods[first].start, final


def measure(record, vdd, vddd, vref):
    periods = edges.cut(record, vdd, vddd, vref)
    edges.pair(periods, words.words("powerup"))
    settled, final = settle_time(periods)
    late = [period for period in periods if period.start >= settled]
    return [figure("settle_ns", settled * 1e9),
            figure("delay_ns", final * 1e9),
            figure("missing_edges_settled", edges.missing_edges(late)),
            figure("iref_volts", float(record["iref"][-1]))]


def main():
    return bench.run("powerup", measure)


if __name__ == "__main__":
    raise SystemExit(main())
