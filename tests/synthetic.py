# ------------------------------------------------------------------------------
# synthetic.py: made-up whole-circuit records with known answers
# ------------------------------------------------------------------------------
"""Waveforms shaped like the benches' records, built from a delay for each period."""

import numpy as np

from pjmeas import waves
from pjmeas.edges import SLOT, SLOTS

PERIOD = SLOTS * SLOT
EDGE = 50e-12
STEP = 10e-12
LATCH_DELAY = 0.6e-9
SET_DELAY = 0.4e-9
SYNC_DELAY = 0.15e-9
RESET_TIME = 4e-9


def ramp_edge(time, moment, low, high):
    """A level that moves from low to high over EDGE, centred on moment."""
    return low + (high - low) * np.clip((time - moment) / EDGE + 0.5, 0, 1)


def pulses(time, starts, width, level):
    wave = np.zeros_like(time)
    for start in starts:
        # outside its two edges a pulse adds nothing, so only that span is computed
        low, high = np.searchsorted(time, [start - EDGE, start + width + EDGE])
        span = time[low:high]
        wave[low:high] += ramp_edge(span, start, 0, level) - ramp_edge(span, start + width, 0, level)
    return wave


def record(steer_bits, delays, vdd=1.2, vddd=1.2, vref=0.4, power=0.12e-3, extra_edges=(), floor=1.6e-3, residual=0.0, idc=27e-6):
    """steer_bits[k] and delays[k] (None for no edge) of period k, counted from the first SYNC.

    The latch powers up set, so CLKOUT stays high through period 0 whatever delays[0] says.
    RAMP rests at floor + residual while it is held in reset.
    """
    periods = len(delays)
    stop = RESET_TIME + (periods + 0.5) * PERIOD
    time = np.arange(0, stop, STEP)
    starts = RESET_TIME + PERIOD * np.arange(periods + 1)

    clock_edges = np.arange(RESET_TIME - 2 * SLOT, stop, SLOT)
    clock = pulses(time, clock_edges, SLOT / 2, vddd)
    sync = pulses(time, starts + SYNC_DELAY, SLOT, vddd)
    clear = pulses(time, starts[1:] - SLOT / 2, SLOT / 2, vddd)
    steer = np.zeros_like(time)
    for start, bits in zip(starts, steer_bits):
        for slot, bit in enumerate(bits):
            if bit:
                steer += pulses(time, [start + slot * SLOT + SYNC_DELAY], SLOT, vddd)

    # latch output, ramp and clock output
    releases = starts[1:] - SLOT / 2 + LATCH_DELAY / 2
    latch = pulses(time, [-EDGE], releases[0] + EDGE, vdd)
    comparator = np.zeros_like(time)
    ramp = np.full_like(time, floor + residual)
    for index, delay in enumerate(delays):
        if index == 0 or delay is None:
            continue
        release, crossing = releases[index - 1], starts[index] + delay - LATCH_DELAY
        latch += pulses(time, [crossing + LATCH_DELAY], releases[index] - crossing - LATCH_DELAY, vdd)
        comparator += pulses(time, [crossing + SET_DELAY], LATCH_DELAY, vdd)
        inside = (time >= release) & (time < crossing + LATCH_DELAY)
        ramp[inside] = vref * (time[inside] - release) / (crossing - release)
    latch = np.clip(latch, 0, vdd)
    output = latch.copy()
    for moment in extra_edges:
        output += pulses(time, [moment], 0.3e-9, vdd)
    output = np.clip(output, 0, vdd)

    columns = {"time": time, "clk": clock, "sync": sync, "clr": clear, "steer": steer, "clkout": output,
               "ramp": ramp, "floor": np.full_like(time, floor), "idc": np.full_like(time, idc), "set": comparator, "rst": latch, "vref": np.full_like(time, vref), "panalog": np.full_like(time, power)}
    return waves.Record(columns)


def write(path, record):
    names = list(record.columns)
    table = np.column_stack([record.columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")
