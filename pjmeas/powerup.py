# ------------------------------------------------------------------------------
# powerup.py: edges, margins and settling after power-up
# ------------------------------------------------------------------------------
"""Figures of the power-up benches: supplies ramped from zero, one repeated pattern.

Forty periods do not settle the bias to the 0.05 ps of the other benches, so the sign-off bench
(powerup) judges its last SETTLED_COUNT periods and takes the set-to-CLR margin less the drift of
RAMP's crossing still to come. The record (powerup_record) runs until the delay has settled.
"""

import argparse
import sys

import numpy as np

from . import bench, edges, transfer, words
from .waves import MeasurementError, average, crossings, figure

WITHIN = 1e-12
FINAL = 3

# periods numbered from 0 at the first SYNC after RST_N's release
MISSING_FROM = 9
SETTLED_COUNT = 5
SETTLED_STEP = 20e-12

# the rig's sink reference, and how far the sink's own current may stray from it
SINK_CURRENT = 9.5e-6
SINK_TOLERANCE = 0.02


# ------------------------------------------------------------------------------
# Sign-off bench
# ------------------------------------------------------------------------------
def settled_periods(record, periods, vref):
    """(the last SETTLED_COUNT periods, RAMP's last step between two periods, the drift still to come), in seconds.

    Every step inside the judged periods must be under SETTLED_STEP. A last step above edges.SETTLED must
    follow the one before it with the same sign and a smaller size, and the rest of that geometric decay
    is the drift still to come.
    """
    if len(periods) < SETTLED_COUNT:
        raise MeasurementError(f"the record holds {len(periods)} periods, fewer than the {SETTLED_COUNT} judged")
    last = periods[-SETTLED_COUNT:]
    moments = [edges.ramp_crossing(record, period, vref) for period in last]
    lacking = [period.index for period, moment in zip(last, moments) if moment is None]
    if lacking:
        raise MeasurementError(f"periods {lacking} give no single edge after a ramp, so none is settled")
    steps = np.diff(moments)
    if np.max(np.abs(steps)) > SETTLED_STEP:
        raise MeasurementError(f"RAMP's crossing still moves by {np.max(np.abs(steps)) * 1e12:.3f} ps a period over "
                               f"the last {SETTLED_COUNT} periods, more than {SETTLED_STEP * 1e12:g} ps")
    step = float(steps[-1])
    if abs(step) <= edges.SETTLED:
        return last, step, 0.0
    ratio = step / steps[-2]
    if not 0 < ratio < 1:
        raise MeasurementError(f"RAMP's crossing moves by {steps[-2] * 1e12:.3f} then {step * 1e12:.3f} ps, "
                               f"which is no decay")
    return last, step, float(step * ratio / (1 - ratio))


def clr_margins(record, periods, vdd, vddd, vref):
    """Time from the latch's set (RST rising through half the supply) to CLR's next rising edge, per period.

    The set is RST's first rise after RAMP's crossing of VREF. A set held off by CLR shows only after
    CLR falls, so its margin comes out negative.
    """
    time = record.time
    sets = crossings(time, record["rst"], vdd / 2)
    clears = crossings(time, record["clr"], vddd / 2)
    found = []
    for period in periods:
        moment = edges.ramp_crossing(record, period, vref)
        if moment is None:
            raise MeasurementError(f"period {period.index} gives no ramp crossing")
        crossing = period.start + moment
        latched = sets[(sets >= crossing) & (sets < period.stop + edges.SLOT)]
        cleared = clears[(clears >= crossing) & (clears < period.stop)]
        if latched.size == 0:
            raise MeasurementError(f"the latch never sets after RAMP's crossing in period {period.index}")
        if cleared.size == 0:
            raise MeasurementError(f"CLR does not rise after RAMP's crossing in period {period.index}")
        found.append(float(cleared[0] - latched[0]))
    return found


def sink_current(record, column, start, stop, reference=SINK_CURRENT):
    """Mean current of one sink over [start, stop), which must lie within SINK_TOLERANCE of its reference."""
    current = average(record.time, record[column], start, stop)
    if abs(current - reference) > SINK_TOLERANCE * reference:
        raise MeasurementError(f"{column} draws {current * 1e6:.4g} uA over the settled periods, more than "
                               f"{SINK_TOLERANCE:.0%} from {reference * 1e6:g} uA, so its sink is off")
    return current


def startup_gate(record, start, stop):
    """Largest magnitude of the start-up gate in pj_mirror over [start, stop), which is 0 V once released."""
    time = record.time
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise MeasurementError("no sample of the start-up gate in the settled periods")
    return float(np.max(np.abs(record["startup"][inside])))


def measure(record, vdd, vddd, vref):
    periods = edges.cut(record, vdd, vddd, vref)
    edges.pair(periods, words.words("powerup"))
    judged = [period for period in periods if period.index >= MISSING_FROM]
    if not judged:
        raise MeasurementError(f"the record holds no period from index {MISSING_FROM} on")
    settled, step, drift = settled_periods(record, periods, vref)
    start, stop = settled[0].start, settled[-1].stop
    sink = sink_current(record, "isink", start, stop)
    sink_current(record, "isink_floor", start, stop)
    margins = clr_margins(record, settled, vdd, vddd, vref)
    return [figure("missing_edges", edges.missing_edges(judged)),
            figure("settling_step_ps", step * 1e12),
            figure("crossing_drift_ps", drift * 1e12),
            figure("sink_ua", sink * 1e6),
            figure("iref_pin_mv", average(record.time, record["iref"], start, stop) * 1e3),
            figure("startup_gate_mv", startup_gate(record, start, stop) * 1e3),
            figure("clr_margin_ns", (min(margins) - max(drift, 0.0)) * 1e9),
            figure("reset_residual_uv", transfer.reset_residual(record, settled, vddd) * 1e6),
            figure("delay_ns", float(np.mean([period.delay for period in settled])) * 1e9)]


# ------------------------------------------------------------------------------
# Record outside CI
# ------------------------------------------------------------------------------
def settle_time(periods, moments=None):
    """(start of the first period from which every delay is within WITHIN of the final one, final delay).

    The final delay is the mean of the last FINAL periods, whose last two must agree within edges.SETTLED.
    Given RAMP's crossing in each period (moments), those are compared in place of the delays, since the
    edge carries about 0.1 ps of the simulator's own scatter through the comparator's decision.
    """
    if len(periods) < FINAL + 1:
        raise MeasurementError(f"the record holds {len(periods)} periods, too few to judge settling")
    last = [period.delay for period in periods[-FINAL:]]
    if None in last:
        raise MeasurementError("one of the last periods gave no single edge")
    judged = last if moments is None else moments[-2:]
    if None in judged:
        raise MeasurementError("one of the last periods gave no ramp crossing")
    if abs(judged[-1] - judged[-2]) > edges.SETTLED:
        raise MeasurementError(f"the delay still moves by {(judged[-1] - judged[-2]) * 1e12:.3f} ps at the end of the record")
    final = float(np.mean(last))
    first = len(periods)
    for index in reversed(range(len(periods))):
        delay = periods[index].delay
        if delay is None or abs(delay - final) > WITHIN:
            break
        first = index
    return periods[first].start, final


def measure_record(record, vdd, vddd, vref):
    periods = edges.cut(record, vdd, vddd, vref)
    edges.pair(periods, words.words("powerup_record"))
    settled, final = settle_time(periods, [edges.ramp_crossing(record, period, vref) for period in periods[-2:]])
    late = [period for period in periods if period.start >= settled]
    return [figure("settle_ns", settled * 1e9),
            figure("delay_ns", final * 1e9),
            figure("missing_edges_settled", edges.missing_edges(late)),
            figure("sink_ua", average(record.time, record["isink"], late[0].start, late[-1].stop) * 1e6),
            figure("iref_volts", float(record["iref"][-1]))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pjmeas.powerup", description=__doc__.splitlines()[0])
    parser.add_argument("--record", action="store_true", help="measure the longer record kept outside CI")
    arguments = parser.parse_args(argv)
    if arguments.record:
        return bench.run("powerup_record", measure_record)
    return bench.run("powerup", measure)


if __name__ == "__main__":
    sys.exit(main())
