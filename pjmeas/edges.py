# ------------------------------------------------------------------------------
# edges.py: output periods, edges and their words
# ------------------------------------------------------------------------------
"""Cut a whole-circuit record into output periods and pair each with its jitter word."""

import dataclasses

import numpy as np

from . import words
from .waves import MeasurementError, crossings, value_at

SLOT = 2.5e-9
SLOTS = 8
STEERED_SLOTS = 4
SETTLED = 0.05e-12


@dataclasses.dataclass
class Period:
    index: int    # SYNC pulses since reset, from 0
    start: float  # the CLK edge that opens slot 0
    stop: float   # the next period's start
    edges: list   # CLKOUT rising edges in [start, stop) that follow a ramp
    steer: tuple  # STEER level in each of the eight slots, 0 or 1
    stray: int = 0  # CLKOUT rising edges with no ramp before them

    @property
    def delay(self):
        """Edge delay from the start of the period, or None without exactly one good edge."""
        return self.edges[0] - self.start if len(self.edges) == 1 and not self.stray else None

    @property
    def ones(self):
        return sum(self.steer[:STEERED_SLOTS])


def cut(record, vdd, vddd, vref):
    """Every whole period after the first CLR, in order.

    An edge counts only if RAMP rose through half of VREF since the last slot of the period
    before. Otherwise the latch was set again by a comparator that had not recovered.
    """
    time = record.time
    ramp_rise = crossings(time, record["ramp"], vref / 2)
    clock = crossings(time, record["clk"], vddd / 2)
    sync = crossings(time, record["sync"], vddd / 2)
    clear = crossings(time, record["clr"], vddd / 2)
    output = crossings(time, record["clkout"], vdd / 2)
    if clear.size == 0:
        raise MeasurementError("CLR never rises, so no period can be counted")
    if sync.size < 2:
        raise MeasurementError("fewer than two SYNC pulses in the record")

    # slot 0 opens on the last CLK edge before SYNC rises
    starts = []
    for moment in sync:
        before = clock[clock <= moment]
        if before.size == 0 or moment - before[-1] > SLOT:
            raise MeasurementError(f"no CLK edge within one slot before SYNC at {moment * 1e9:.3f} ns")
        starts.append(before[-1])
    starts = np.array(starts)
    if np.any(np.abs(np.diff(starts) - SLOTS * SLOT) > SLOT / 10):
        raise MeasurementError("SYNC pulses are not one output period apart")

    periods = []
    for index, (start, stop) in enumerate(zip(starts[:-1], starts[1:])):
        if start <= clear[0]:
            continue
        level = [value_at(time, record["steer"], start + (slot + 0.5) * SLOT) > vddd / 2 for slot in range(SLOTS)]
        found = [float(moment) for moment in output if start <= moment < stop]
        ramped = [moment for moment in found if np.any((ramp_rise >= start - SLOT) & (ramp_rise <= moment))]
        periods.append(Period(index, float(start), float(stop), ramped, tuple(int(bit) for bit in level),
                              len(found) - len(ramped)))
    return periods


def missing_edges(periods):
    """Periods without exactly one output edge that follows a ramp."""
    return sum(period.delay is None for period in periods)


def pair(periods, sequence):
    """(index, mode, word, period) for every word whose edge is in the record. Word k shapes period k + 1."""
    by_index = {period.index: period for period in periods}
    pairs = []
    for index, (mode, word) in enumerate(sequence):
        period = by_index.get(index + 1)
        if period is None:
            continue
        if any(period.steer[STEERED_SLOTS:]):
            raise MeasurementError(f"STEER is high after slot 3 in period {period.index}")
        wanted = tuple((word >> slot) & 1 for slot in range(STEERED_SLOTS))
        if mode == 1 and period.steer[:STEERED_SLOTS] != wanted:
            raise MeasurementError(f"period {period.index} steered {period.steer[:STEERED_SLOTS]} but word {index} "
                                   f"asks for {wanted}, so the record and its words are not aligned")
        pairs.append((index, mode, word, period))
    return pairs


def ramp_crossing(record, period, vref):
    """Time from the period's start to RAMP's last rise through VREF before its edge, or None."""
    if period.delay is None:
        return None
    time = record.time
    inside = (time >= period.start) & (time <= period.edges[0])
    rising = crossings(time[inside], record["ramp"][inside] - vref, 0.0)
    return float(rising[-1]) - period.start if rising.size else None


def bench_periods(record, vdd, vddd, vref, bench, count):
    """The periods of a bench's record, the pairs of the count words after its settling words,
    and the change of RAMP's crossing of VREF between the last two settling periods in seconds.

    Settling is judged on the crossing, which the bias moves, because the output edge also
    carries about 0.1 ps of the simulator's own scatter through the comparator's decision.
    A record whose last two settling periods differ by more than SETTLED fails, since its bias
    has not settled and every delay after it would carry the start-up transient. Where either
    of them gave no edge the change is None: the missing edges are counted, and no delay of
    such a record can pass.
    """
    periods = cut(record, vdd, vddd, vref)
    found = pair(periods, words.words(bench))
    settling = [ramp_crossing(record, period, vref) for index, _, _, period in found
                if words.SETTLING - 2 <= index < words.SETTLING]
    if len(settling) != 2:
        raise MeasurementError("the record lacks the last two settling periods")
    step = None if None in settling else settling[1] - settling[0]
    if step is not None and abs(step) > SETTLED:
        raise MeasurementError(f"RAMP's crossing moves by {step * 1e12:.3f} ps between the last two settling periods, "
                               f"more than {SETTLED * 1e12:g} ps, so the bias has not settled")
    pairs = [item for item in found if words.SETTLING <= item[0] < words.SETTLING + count]
    if len(pairs) < count:
        raise MeasurementError(f"the record holds {len(pairs)} of the {count} periods after settling")
    return periods, pairs, step


def pattern_count(word):
    return bin(word & 0xF).count("1")
