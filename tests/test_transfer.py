# ------------------------------------------------------------------------------
# test_transfer.py: transfer figures on made-up records
# ------------------------------------------------------------------------------
import pytest

import synthetic
from pjmeas import edges, transfer, words
from pjmeas.waves import MeasurementError

BASE = 14.0e-9
STEP = 93e-12


def bits(word):
    return tuple((word >> slot) & 1 for slot in range(4)) + (0,) * 4


FIRST_OF_PAIR = [words.SETTLING + 2 * index for index in range(16)]
MEMORY_AFTER_0000 = words.SETTLING + 33
MEMORY_AFTER_1111 = words.SETTLING + 35


def transfer_record(delay_of, shift=0, extra_edges=(), offsets=None, residual=0.0):
    """Record of the transfer words, where word k steers period k + 1 + shift.

    offsets maps a word's index to a delay added to that word's period.
    """
    sequence = words.words("transfer")
    count = len(sequence) + 2
    steer = [(0,) * 8] * count
    delays = [None] + [BASE] * (count - 1)
    for index, (_, word) in enumerate(sequence):
        period = index + 1
        if period + shift < count:
            steer[period + shift] = bits(word)
        if period < count:
            delay = delay_of(word)
            delays[period] = None if delay is None else delay + (offsets or {}).get(index, 0.0)
    return synthetic.record(steer, delays, extra_edges=extra_edges, residual=residual)


def measured(record):
    return {name: float(value) for name, value in (line.split(" = ") for line in transfer.measure(record, 1.2, 1.2, 0.4))}


def linear(word):
    return BASE - STEP * edges.pattern_count(word)


def test_known_span_and_step():
    lines = dict(line.split(" = ") for line in transfer.measure(transfer_record(linear), 1.2, 1.2, 0.4))
    assert float(lines["span_ps"]) == pytest.approx(4 * 93, abs=0.5)
    assert float(lines["min_step_ps"]) == pytest.approx(93, abs=0.5)
    assert float(lines["missing_edges"]) == 0
    assert float(lines["bow_ps"]) == pytest.approx(0, abs=0.01)
    assert float(lines["memory_ps"]) == pytest.approx(0, abs=0.01)
    assert float(lines["settling_step_ps"]) == pytest.approx(0, abs=0.01)
    assert float(lines["delay_p0000_ns"]) == pytest.approx(14.0, abs=1e-3)
    assert float(lines["delay_p1111_ns"]) == pytest.approx(14.0 - 0.372, abs=1e-3)


def test_margin_reset_time_and_comparator_delay():
    lines = dict(line.split(" = ") for line in transfer.measure(transfer_record(linear), 1.2, 1.2, 0.4))
    crossing = BASE - synthetic.LATCH_DELAY
    release = 20e-9 - 2.5e-9 / 2 + synthetic.LATCH_DELAY / 2
    assert float(lines["margin_ns"]) == pytest.approx((release - crossing) * 1e9, abs=0.02)
    assert float(lines["reset_time_ns"]) == pytest.approx((release - BASE) * 1e9, abs=0.02)
    assert float(lines["reset_residual_uv"]) == pytest.approx(0, abs=0.01)
    assert float(lines["comp_delay_ns"]) == pytest.approx(synthetic.LATCH_DELAY * 1e9, abs=0.02)


def test_rising_delay_gives_negative_span():
    def rising(word):
        return BASE + STEP * edges.pattern_count(word)

    lines = dict(line.split(" = ") for line in transfer.measure(transfer_record(rising), 1.2, 1.2, 0.4))
    assert float(lines["span_ps"]) == pytest.approx(-372, abs=0.5)
    assert float(lines["min_step_ps"]) < 0


@pytest.mark.parametrize("late", [0b0001, 0b0111])
def test_least_step_finds_the_worst_pair(late):
    """One count-k pattern 120 ps late makes the step into it from below 93 - 120 = -27 ps."""

    def skewed(word):
        return linear(word) + (120e-12 if word == late else 0)

    lines = dict(line.split(" = ") for line in transfer.measure(transfer_record(skewed), 1.2, 1.2, 0.4))
    assert float(lines["min_step_ps"]) == pytest.approx(-27, abs=0.5)


def test_least_step_in_both_orders():
    low_first = {0b0000: 10.0, 0b0001: 9.85, 0b0011: 9.7, 0b0111: 9.6, 0b1111: 9.0}
    high_first = dict(reversed(low_first.items()))
    assert transfer.least_step(low_first) == pytest.approx(transfer.least_step(high_first))
    assert transfer.least_step(low_first) == pytest.approx(0.1)


def test_record_shifted_by_one_period_fails():
    with pytest.raises(MeasurementError, match="not aligned"):
        transfer.measure(transfer_record(linear, shift=1), 1.2, 1.2, 0.4)


def test_missing_edge_is_counted_and_span_withheld():
    def broken(word):
        return None if word == 0b1111 else linear(word)

    # both periods of 1111 in the sweep and the one before the memory pattern
    lines = dict(line.split(" = ") for line in transfer.measure(transfer_record(broken), 1.2, 1.2, 0.4))
    assert float(lines["missing_edges"]) == 3
    assert "span_ps" not in lines


def test_extra_edge_is_counted():
    record = transfer_record(linear, extra_edges=[4e-9 + (words.SETTLING + 6) * 20e-9 + 3e-9])
    lines = dict(line.split(" = ") for line in transfer.measure(record, 1.2, 1.2, 0.4))
    assert float(lines["missing_edges"]) == 1


@pytest.mark.parametrize("late", [0b0000, 0b1001])
def test_margin_is_the_least_over_periods(late):
    """A pattern 1 ns later than the latest, first or last in the sequence, takes 1 ns off the margin."""

    def skewed(word):
        return BASE + 1e-9 if word == late else linear(word)

    plain = dict(line.split(" = ") for line in transfer.measure(transfer_record(linear), 1.2, 1.2, 0.4))
    found = dict(line.split(" = ") for line in transfer.measure(transfer_record(skewed), 1.2, 1.2, 0.4))
    assert float(found["margin_ns"]) == pytest.approx(float(plain["margin_ns"]) - 1.0, abs=0.02)


@pytest.mark.parametrize("bend", [3e-12, -3e-12])
def test_bow_of_a_known_bend(bend):
    """Count-2 patterns 3 ps off the straight count law give a bow of 3 ps, either sign."""

    def bent(word):
        return linear(word) + (bend if edges.pattern_count(word) == 2 else 0)

    assert measured(transfer_record(bent))["bow_ps"] == pytest.approx(3, abs=0.01)


def test_bow_is_the_largest_count():
    low_first = {0b0000: 10.0, 0b0001: 9.002, 0b0011: 8.0, 0b0111: 7.001, 0b1111: 6.0}
    high_first = dict(reversed(low_first.items()))
    assert transfer.bow(low_first) == pytest.approx(0.002)
    assert transfer.bow(high_first) == pytest.approx(0.002)


def test_first_of_two_equal_periods_is_not_measured():
    """A memory of the predecessor shows in the first period of each pair, never in the table."""
    offsets = {index: 7e-12 * (1 + index % 3) for index in FIRST_OF_PAIR}
    found = measured(transfer_record(linear, offsets=offsets))
    assert found["span_ps"] == pytest.approx(4 * 93, abs=0.01)
    assert found["bow_ps"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("late", [1.5e-12, -1.5e-12])
def test_memory_after_1111(late):
    found = measured(transfer_record(linear, offsets={MEMORY_AFTER_1111: late}))
    assert found["memory_signed_ps"] == pytest.approx(late * 1e12, abs=0.01)
    assert found["memory_ps"] == pytest.approx(1.5, abs=0.01)


def test_memory_after_0000_has_the_other_sign():
    found = measured(transfer_record(linear, offsets={MEMORY_AFTER_0000: 2e-12}))
    assert found["memory_signed_ps"] == pytest.approx(-2, abs=0.01)


def test_settling_within_the_bound_is_printed():
    found = measured(transfer_record(linear, offsets={words.SETTLING - 1: 0.04e-12}))
    assert found["settling_step_ps"] == pytest.approx(0.04, abs=0.005)


@pytest.mark.parametrize("step", [0.1e-12, -0.1e-12])
def test_unsettled_record_fails(step):
    with pytest.raises(MeasurementError, match="not settled"):
        transfer.measure(transfer_record(linear, offsets={words.SETTLING - 1: step}), 1.2, 1.2, 0.4)


def test_record_without_edges_counts_them_all():
    """A circuit that gives no edge at all is counted, not a crash, and prints no delay figure."""
    record = transfer_record(linear)
    record.columns["clkout"][:] = 0
    found = measured(record)
    assert found["missing_edges"] >= len(words.words("transfer"))
    assert not {"settling_step_ps", "span_ps", "margin_ns", "memory_ps", "bow_ps"} & set(found)


def test_missing_memory_edge_withholds_the_memory():
    def broken(word):
        return None if word == words.MEMORY_PATTERN else linear(word)

    found = measured(transfer_record(broken))
    assert "memory_ps" not in found
    assert found["missing_edges"] >= 3


def test_reset_residual_above_the_floor():
    assert measured(transfer_record(linear, residual=50e-6))["reset_residual_uv"] == pytest.approx(50, abs=0.01)
    assert measured(transfer_record(linear, residual=-50e-6))["reset_residual_uv"] == pytest.approx(50, abs=0.01)


def test_ramp_capacitance_from_the_empty_pattern():
    """The made-up ramp rises by VREF from its release to its crossing, so C = I_DC (crossing - release) / VREF."""
    crossing = BASE - synthetic.LATCH_DELAY
    release = -2.5e-9 / 2 + synthetic.LATCH_DELAY / 2
    expected = 27e-6 * (crossing - release) / 0.4
    assert measured(transfer_record(linear))["ramp_cap_pf"] == pytest.approx(expected * 1e12, rel=1e-3)


def test_ramp_capacitance_needs_a_positive_current():
    record = transfer_record(linear)
    record.columns["idc"] = -record.columns["idc"]
    with pytest.raises(MeasurementError, match="I_DC"):
        transfer.measure(record, 1.2, 1.2, 0.4)
