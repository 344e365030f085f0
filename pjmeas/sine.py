# ------------------------------------------------------------------------------
# sine.py: injected tone and analog power
# ------------------------------------------------------------------------------
"""Figures of the sine bench: 64 periods of an 80% tone at 1/64 of the output rate."""

import numpy as np

from . import bench, edges, words
from .waves import MeasurementError, average, figure

TONE_PERIODS = words.TONE_PERIODS


def tone(delays, phases):
    """Amplitude and mean of the least-squares sine at the tone frequency. phases in radians."""
    delays, phases = np.asarray(delays, float), np.asarray(phases, float)
    if delays.size < 4:
        raise MeasurementError(f"a tone fit needs four delays at least, not {delays.size}")
    basis = np.column_stack([np.sin(phases), np.cos(phases), np.ones_like(phases)])
    (sine, cosine, mean), *_ = np.linalg.lstsq(basis, delays, rcond=None)
    return float(np.hypot(sine, cosine)), float(mean)


def supply_power(record, start, stop):
    """Average power that the analog supply delivers, in watts."""
    power = average(record.time, record["panalog"], start, stop)
    if power <= 0:
        raise MeasurementError(f"the analog supply delivers {power:.4g} W: the record's sign or source is wrong")
    return power


def measure(record, vdd, vddd, vref):
    periods, pairs, settling = edges.bench_periods(record, vdd, vddd, vref, "sine", TONE_PERIODS)
    tone_periods = [period for *_, period in pairs]
    measured = [(index, period.delay) for index, _, _, period in pairs if period.delay is not None]
    power = supply_power(record, tone_periods[0].start, tone_periods[-1].stop)
    lines = [figure("missing_edges", edges.missing_edges(periods)),
             *([] if settling is None else [figure("settling_step_ps", settling * 1e12)])]

    # A run that lost nearly every edge still prints its count of missing edges, and the tone
    # row then has no value and fails.
    if len(measured) >= 4:
        phases = [2 * np.pi * (index - words.SETTLING) / TONE_PERIODS for index, _ in measured]
        amplitude, _ = tone([delay for _, delay in measured], phases)
        lines.append(figure("tone_pp_ps", 2 * amplitude * 1e12))
    return lines + [figure("analog_mw", power * 1e3),
                    figure("mean_ones", float(np.mean([period.ones for period in tone_periods])))]


def main():
    return bench.run("sine", measure)


if __name__ == "__main__":
    raise SystemExit(main())
