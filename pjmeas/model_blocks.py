# ------------------------------------------------------------------------------
# model_blocks.py: model parameters from the block runs
# ------------------------------------------------------------------------------
"""Ramp, decision and trip figures that the real-number model is built from."""

import dataclasses

import numpy as np

from . import edges, words
from .waves import MeasurementError, average, crossings, value_at

SLOT = edges.SLOT
PATTERNS = len(words.TRANSFER_PATTERNS)

# The switch is fully off this long after RST falls through half the supply, and
# RAMP's rise from there on is charge from the currents alone.
RELEASE_SETTLE = 0.5e-9
FLOOR_LEAD = 0.1e-9
CAP_LOW = 0.1
CAP_HIGH = 0.35
SLOPE_HALF = 1e-3

# net current table of the model: volts of its first point, step and points
CURRENT_START = 0.0
CURRENT_STEP = 2e-3
CURRENT_POINTS = 251

# pattern charges are read this far below the trip, before the comparator moves RAMP
CHARGE_BELOW_VREF = 30e-3
CHARGE_GRID = 5e-12
DECISION_PERIODS = 4

# the bench's latch set: nominal step per one


@dataclasses.dataclass
class RampPeriod:
    word: int
    start: float          # CLK edge that opens slot 0
    stop: float           # the next period's start
    clock_fall: float     # CLK falling edge that launches CLR, one slot before
    release: float        # switch fully off, where the ramp starts
    start_voltage: float
    floor: float          # RAMP just before CLR, held by the switch at I_DC R_on
    reset_current: float  # I_DC leg current just before CLR
    latch_set: float


def _first(values, what):
    if values.size == 0:
        raise MeasurementError(f"no {what}")
    return float(values[0])


def _last(values, what):
    if values.size == 0:
        raise MeasurementError(f"no {what}")
    return float(values[-1])


def ramp_period(record, period, word, vdd, vddd):
    time = record.time
    before = (period.start - 2 * SLOT, period.start)
    clear_rise = crossings(time, record["clr"], vddd / 2)
    clear_rise = clear_rise[(clear_rise > before[0]) & (clear_rise < before[1])]
    clear = _last(clear_rise, f"CLR rise before period {period.index}")
    clock_fall = crossings(time, record["clk"], vddd / 2, rising=False)
    fall = _last(clock_fall[(clock_fall <= clear) & (clock_fall > clear - SLOT)], f"CLK fall before CLR in period {period.index}")
    reset_fall = crossings(time, record["rst"], vdd / 2, rising=False)
    release = _last(reset_fall[(reset_fall > clear) & (reset_fall < period.start)],
                    f"release between CLR and slot 0 of period {period.index}") + RELEASE_SETTLE
    if release >= period.start:
        raise MeasurementError(f"the switch is not off before slot 0 opens in period {period.index}")
    reset_rise = crossings(time, record["rst"], vdd / 2)
    latch_set = _first(reset_rise[(reset_rise > period.start) & (reset_rise < period.stop)],
                       f"latch set in period {period.index}")
    return RampPeriod(word, period.start, period.stop, fall, release, value_at(time, record["ramp"], release),
                      value_at(time, record["ramp"], clear - FLOOR_LEAD), value_at(time, record["idc"], clear - FLOOR_LEAD),
                      latch_set)


def rising_time(record, period, level):
    """First time after the release at which RAMP rises through level, before the latch sets."""
    time = record.time
    inside = (time >= period.release) & (time <= period.latch_set)
    found = crossings(time[inside], record["ramp"][inside], level)
    return _first(found, f"rise of RAMP through {level:.4f} V in the period of {period.word:04b}")


def ramp_capacitance(record, period):
    """Farads on RAMP: the I_DC leg's own current times the time from CAP_LOW to CAP_HIGH, over the step."""
    low, high = rising_time(record, period, CAP_LOW), rising_time(record, period, CAP_HIGH)
    current = average(record.time, record["idc"], low, high)
    if current <= 0:
        raise MeasurementError(f"the I_DC leg carries {current:.4g} A")
    return current * (high - low) / (CAP_HIGH - CAP_LOW)


def net_current(record, period, capacitance):
    """Net current into RAMP in amperes at each table voltage, as C dV/dt of a period with no ones.

    Each point is the slope across SLOPE_HALF either side. Points below the start are extended
    from the first two that the ramp passes, and points above its top take the last one, which
    the model only uses after the trip.
    """
    top = value_at(record.time, record["ramp"], period.latch_set)
    levels = CURRENT_START + CURRENT_STEP * np.arange(CURRENT_POINTS)
    table = [None] * CURRENT_POINTS
    for index, level in enumerate(levels):
        low, high = level - SLOPE_HALF, level + SLOPE_HALF
        if low > period.start_voltage + 1e-3 and high < top - SLOPE_HALF:
            table[index] = capacitance * (high - low) / (rising_time(record, period, high) - rising_time(record, period, low))
    known = [index for index, value in enumerate(table) if value is not None]
    if len(known) < 2:
        raise MeasurementError("RAMP passes fewer than two points of the current table")
    first, second, last = known[0], known[1], known[-1]
    for index in range(CURRENT_POINTS):
        if index < first:
            table[index] = table[first] + (table[second] - table[first]) * (index - first) / (second - first)
        elif table[index] is None:
            table[index] = table[last]
    return levels, np.array(table)


def pattern_charges(record, periods, capacitance, levels, currents, trip_level):
    """Charge in coulombs that each pattern adds to RAMP beyond the current table, against 0000.

    Between the release and a time just before the earliest trip, the charge on RAMP less the
    integral of the table current along the pattern's own trajectory, minus the same for 0000.
    The model then reproduces each trajectory at that time, the table's voltage dependence included.
    """
    by_word = {period.word: period for period in periods}
    if sorted(by_word) != list(range(PATTERNS)):
        raise MeasurementError(f"the ramp run measured patterns {sorted(by_word)}, not all 16")
    reading = min(rising_time(record, period, trip_level - CHARGE_BELOW_VREF) - period.start for period in periods)
    if reading < 4 * SLOT + 0.5e-9:
        raise MeasurementError(f"RAMP is within {CHARGE_BELOW_VREF * 1e3:g} mV of the trip only "
                               f"{reading * 1e9:.2f} ns into a period, before the steered slots have settled")
    begin = max(period.release - period.start for period in periods)
    moments = np.arange(begin, reading, CHARGE_GRID)
    moments = np.append(moments, reading)

    def gain(period):
        voltage = np.interp(period.start + moments, record.time, record["ramp"])
        current = np.interp(voltage, levels, currents)
        charged = np.sum(np.diff(moments) * (current[1:] + current[:-1]) / 2)
        return capacitance * (voltage[-1] - voltage[0]) - charged

    empty = gain(by_word[0])
    return {word: gain(period) - empty for word, period in by_word.items()}, reading


def decision_delays(record, periods, trip_level, vdd):
    """{pattern: seconds} from RAMP's rise through the trip level to the comparator's output rise.

    The comparator in the ramp run has settled with the rest over the settling periods, and it
    shares VBP with the mirror and the steered cell, whose edges disturb it, so the later a
    pattern's last one, the slower the decision.
    """
    output = crossings(record.time, record["comp"], vdd / 2)
    delays = {}
    for period in periods:
        trip = rising_time(record, period, trip_level)
        decided = _first(output[(output > trip) & (output < period.latch_set + 2e-9)],
                         f"comparator decision in the period of {period.word:04b}")
        delays[period.word] = decided - trip
    return delays


def steer_delay(record, periods):
    """Seconds from a slot's start to the centre of its steered charge, over the patterns of one one.

    The charge is the steered cell's current into RAMP less that of the period with no ones.
    """
    by_word = {period.word: period for period in periods}
    empty = by_word[0]
    delays = []
    for slot in range(edges.STEERED_SLOTS):
        period = by_word[1 << slot]
        moments = np.arange(-SLOT / 2, 2 * SLOT, CHARGE_GRID) + slot * SLOT
        extra = (np.interp(period.start + moments, record.time, record["isteer"])
                 - np.interp(empty.start + moments, record.time, record["isteer"]))
        charge = np.sum(extra)
        if charge <= 0:
            raise MeasurementError(f"the steered cell delivers no charge in slot {slot}")
        delays.append(float(np.sum(extra * moments) / charge) - (slot + 0.5) * SLOT)
    return float(np.mean(delays))


def ramp_figures(record, vdd, vddd, vref, trip_level):
    """Model parameters from the ramp run. Returns (parameters, report) in the model's units."""
    periods, pairs, settling = edges.bench_periods(record, vdd, vddd, vref, "model", 2 * PATTERNS)
    measured = [ramp_period(record, period, word & 0xF, vdd, vddd) for _, _, word, period in pairs[1::2]]
    empty = next(period for period in measured if period.word == 0)
    capacitance = ramp_capacitance(record, empty)
    levels, currents = net_current(record, empty, capacitance)
    charges, reading = pattern_charges(record, measured, capacitance, levels, currents, trip_level)
    decisions = decision_delays(record, measured, trip_level, vdd)

    floor = float(np.mean([period.floor for period in measured]))
    reset_current = float(np.mean([period.reset_current for period in measured]))
    if reset_current <= 0:
        raise MeasurementError(f"the I_DC leg carries {reset_current:.4g} A in reset")
    parameters = {
        "cap_pf": capacitance * 1e12,
        "start_v": empty.start_voltage,
        "floor_v": floor,
        "reset_tau_ps": floor / reset_current * capacitance * 1e12,
        "release_ps": (empty.release - empty.clock_fall) * 1e12,
        "steer_delay_ps": steer_delay(record, measured) * 1e12,
        "current_start_v": CURRENT_START,
        "current_step_mv": CURRENT_STEP * 1e3,
    }
    parameters |= {f"net_current_ua_{index:03d}": current * 1e6 for index, current in enumerate(currents)}
    parameters |= {f"charge_fc_{word:04b}": charge * 1e15 for word, charge in sorted(charges.items())}
    parameters["comp_delay_ps"] = decisions[0] * 1e12
    parameters |= {f"decision_shift_ps_{word:04b}": (delay - decisions[0]) * 1e12 for word, delay in sorted(decisions.items())}
    report = {
        "settling_step_ps": None if settling is None else settling * 1e12,
        "release_spread_ps": float(np.ptp([period.release - period.clock_fall for period in measured])) * 1e12,
        "start_spread_uv": float(np.ptp([period.start_voltage for period in measured])) * 1e6,
        "charge_read_ns": reading * 1e9,
        "net_current_at_trip_ua": float(np.interp(trip_level, levels, currents)) * 1e6,
        "ramp_slope_mv_ns": float(np.interp(trip_level, levels, currents)) / capacitance * 1e-6,
    }
    return parameters, report


# ------------------------------------------------------------------------------
# Decision and trip
# ------------------------------------------------------------------------------
def trip_offset(record, vdd):
    """Comparator input less VREF in volts where its output rises through half the supply, from a dc sweep."""
    found = crossings(record["input"], record["output"], vdd / 2)
    if found.size != 1:
        raise MeasurementError(f"the comparator's output crosses half the supply {found.size} times in the trip sweep, not once")
    return float(found[0]) - value_at(record["input"], record["reference"], float(found[0]))


def decision_figures(record, vdd, vddd, vref, trip_offset):
    """Comparator, latch and buffer delays in ps and RAMP's slope at the trip, from the last periods.

    The comparator's delay runs from RAMP's rise through VREF plus the static trip offset.
    """
    time = record.time
    level = vref + trip_offset
    periods = [period for period in edges.cut(record, vdd, vddd, vref) if period.delay is not None]
    if len(periods) < DECISION_PERIODS:
        raise MeasurementError(f"the decision run gave {len(periods)} edges, fewer than {DECISION_PERIODS}")
    rows = []
    set_rise = crossings(time, record["set"], vdd / 2)
    latch_rise = crossings(time, record["rst"], vdd / 2)
    for period in periods[-DECISION_PERIODS:]:
        edge = period.edges[0]
        inside = (time >= period.start) & (time <= edge)
        rise = lambda voltage: _last(crossings(time[inside], record["ramp"][inside], voltage),
                                     f"rise of RAMP through {voltage:.4f} V in period {period.index}")
        trip, low, high = rise(level), rise(level - SLOPE_HALF), rise(level + SLOPE_HALF)
        if not low < trip < high:
            raise MeasurementError(f"RAMP does not rise steadily through the trip in period {period.index}")
        decided = _first(set_rise[(set_rise > trip) & (set_rise <= edge)], f"SET rise in period {period.index}")
        latched = _first(latch_rise[(latch_rise > decided) & (latch_rise <= edge)], f"latch set in period {period.index}")
        rows.append((decided - trip, latched - decided, edge - latched, 2 * SLOPE_HALF / (high - low), edge - trip))
    table = np.array(rows)
    means = table.mean(axis=0)
    return {
        "comp_delay_ps": means[0] * 1e12,
        "latch_delay_ps": means[1] * 1e12,
        "obuf_delay_ps": means[2] * 1e12,
    }, {
        "decision_slope_mv_ns": means[3] * 1e-6,
        "decision_spread_ps": float(np.ptp(table[:, 4])) * 1e12,
    }
