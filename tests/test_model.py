# ------------------------------------------------------------------------------
# test_model.py: model bench measurements and the model itself
# ------------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pjmeas import model, model_blocks, model_runs, model_spectrum, waves, words
from pjmeas.waves import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = CASES / "pj_model_nominal.params"
RATE = 64
COUNT = 64 * 256


def tone(lines, count=COUNT, rate=RATE, amplitude=148.0):
    """A tone plus lines given as {bin offset from harmonic h times the tone bin, or a bin: dBc}."""
    index = np.arange(count)
    values = amplitude * np.sin(2 * np.pi * index / rate)
    for centre, level in lines.items():
        values += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * centre * index / count + 0.7)
    return values + 15000.0


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def test_known_third_harmonic():
    bin_3 = 3 * COUNT // RATE
    _, found = model_spectrum.harmonic_levels(tone({bin_3: -45.0}), RATE)
    assert found[3] == pytest.approx(-45.0, abs=0.1)
    assert model_spectrum.worst_harmonic(model_spectrum.harmonic_levels(tone({bin_3: -45.0}), RATE)[1]) == (3, pytest.approx(-45.0, abs=0.1))


def test_level_is_in_amplitude_decibels():
    """A line at a tenth of the tone's amplitude is -20 dBc, not -10."""
    bin_2 = 2 * COUNT // RATE
    _, found = model_spectrum.harmonic_levels(tone({bin_2: -20.0}), RATE)
    assert found[2] == pytest.approx(-20.0, abs=0.01)


def test_tone_amplitude():
    assert model_spectrum.tone_amplitude(tone({}), RATE) == pytest.approx(148.0, rel=1e-6)


@pytest.mark.parametrize("offset", [-2, -1, 1, 2])
def test_spur_off_its_bin_is_found(offset):
    centre = 2 * COUNT // RATE + offset
    _, found = model_spectrum.harmonic_levels(tone({centre: -42.0}), RATE)
    assert found[2] == pytest.approx(-42.0, abs=0.1)


def test_spur_three_bins_off_is_not_the_harmonic():
    centre = 2 * COUNT // RATE + 3
    _, found = model_spectrum.harmonic_levels(tone({centre: -42.0}), RATE)
    assert found[2] < -100


@pytest.mark.parametrize("louder", [2, 4])
def test_worst_harmonic_in_both_orders(louder):
    quieter = 6 - louder
    lines = {louder * COUNT // RATE: -44.0, quieter * COUNT // RATE: -48.0}
    order, level = model_spectrum.worst_harmonic(model_spectrum.harmonic_levels(tone(lines), RATE)[1])
    assert order == louder
    assert level == pytest.approx(-44.0, abs=0.1)


def test_record_of_partial_cycles_fails():
    with pytest.raises(MeasurementError, match="whole number"):
        model_spectrum.harmonic_levels(tone({})[:-1], RATE)


def test_record_with_nan_fails():
    values = tone({})
    values[5] = math.nan
    with pytest.raises(MeasurementError, match="nan"):
        model_spectrum.harmonic_levels(values, RATE)


# ------------------------------------------------------------------------------
# Figures against the transistors
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("swap", [False, True])
def test_pattern_error_picks_the_worst_in_both_orders(swap):
    transistors = {word: 15000.0 - 92.0 * bin(word).count("1") for word in range(16)}
    model_table = dict(transistors)
    model_table[0b0011] += 0.3
    model_table[0b1100] -= 0.7
    if swap:
        model_table = dict(reversed(list(model_table.items())))
    assert model.pattern_error(model_table, transistors) == (0b1100, pytest.approx(-0.7))


def test_pattern_error_needs_all_sixteen():
    table = {word: 15000.0 for word in range(15)}
    with pytest.raises(MeasurementError):
        model.pattern_error(table, table)


def test_agreement_in_percent_of_full_scale():
    assert model.agreement(15010.0, 15000.0, 370.0) == pytest.approx(100 * 10 / 370)
    assert model.agreement(14990.0, 15000.0, 370.0) == pytest.approx(100 * 10 / 370)


def test_agreement_needs_a_positive_full_scale():
    with pytest.raises(MeasurementError):
        model.agreement(15010.0, 15000.0, -370.0)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_nominal_parameters_read():
    parameters = model.read_parameters(NOMINAL)
    assert parameters["cap_pf"] == 1.0
    assert len(parameters) == len(model.PARAMETER_NAMES)


FAULTS = {"missing": "obuf_delay_ps", "unknown": "unknown parameter obuf_delay_ns", "garbled": "not \"name value\"",
          "twice": "second time", "extra_word": "not \"name value\""}


@pytest.mark.parametrize("case", sorted(FAULTS))
def test_faulty_parameter_file_fails(case):
    with pytest.raises(MeasurementError, match=FAULTS[case]):
        model.read_parameters(CASES / f"model_{case}.params")


def test_parameter_file_round_trip(tmp_path):
    parameters = model.read_parameters(NOMINAL)
    model.write_parameters(tmp_path / "copy.params", parameters, "written by the test")
    assert model.read_parameters(tmp_path / "copy.params") == parameters


def test_parameters_with_a_name_left_out_are_not_written(tmp_path):
    parameters = model.read_parameters(NOMINAL)
    del parameters["steer_skew_ps"]
    with pytest.raises(MeasurementError, match="steer_skew_ps"):
        model.write_parameters(tmp_path / "copy.params", parameters, "written by the test")


@pytest.mark.parametrize("case", ["garbled", "no_header", "out_of_order", "extra_column"])
def test_faulty_model_output_fails(case):
    with pytest.raises(MeasurementError):
        model.read_delays(CASES / f"model_{case}.delays")


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model.read_delays(tmp_path / "none.delays")


def test_model_output_without_an_edge_fails():
    sequence = words.words("model")
    with pytest.raises(MeasurementError, match="no edge"):
        model.shaped({1: 15000.0}, sequence, 1, 1)


@pytest.mark.parametrize("text, expected", [("slow_ps 7.0\nfast_ps 2.2\n", 7.0), ("slow_ps 2.2\nfast_ps -7.0\n", -7.0),
                                            ("fast_ps 0\nslow_ps 0\n", 0.0)])
def test_steer_skew_is_the_larger_of_both_corners(tmp_path, text, expected):
    path = tmp_path / "steer_skew.txt"
    path.write_text(text)
    assert model.steer_skew(path) == expected


@pytest.mark.parametrize("text", [None, "", "slow_ps 7.0\n", "slow_ps 7.0\nfast_ps abc\n", "slow_ps 7.0\nslow_ps 2.0\n",
                                  "slow_ps 7.0\nfast_ps nan\n", "slow 7.0\nfast_ps 2.0\n"])
def test_steer_skew_must_come_from_the_flow(tmp_path, text):
    path = tmp_path / "steer_skew.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        model.steer_skew(path)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------
def trip_record(trip, reference=0.4, vdd=1.2):
    sweep = np.linspace(0.36, 0.44, 801)
    output = vdd / (1 + np.exp(-(sweep - trip) / 1e-3))
    return waves.Record({"v-sweep": sweep, "input": sweep, "output": output, "reference": np.full_like(sweep, reference)})


@pytest.mark.parametrize("trip", [0.3905, 0.4123])
def test_trip_offset_of_either_sign(trip):
    assert model_blocks.trip_offset(trip_record(trip), 1.2) == pytest.approx(trip - 0.4, abs=1e-5)


def test_trip_offset_needs_one_crossing():
    record = trip_record(0.39)
    sweep = record.columns["input"]
    record.columns["output"] = np.where((sweep > 0.41) & (sweep < 0.42), 0.0, record.columns["output"])
    with pytest.raises(MeasurementError, match="2 times"):
        model_blocks.trip_offset(record, 1.2)


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        raise MeasurementError("iverilog is not installed, so the model cannot run")
    return model_runs.compile_model(tmp_path_factory.mktemp("model"))


def run(image, folder, parameters, sequence):
    params = folder / "test.params"
    model.write_parameters(params, parameters, "written by the test")
    out = model_runs.run_model(image, params, model_runs.write_words(folder / "test.words", sequence), folder / "test.delays")
    return model.read_delays(out)


def flat(parameters, current=27.0):
    """Nominal parameters with a net current that does not depend on RAMP's voltage."""
    changed = dict(parameters)
    changed |= {name: current for name in changed if name.startswith("net_current_ua_")}
    return changed


SEQUENCE = [(words.PATTERN, 0b0101)] * 4 + [(words.PATTERN, word) for word in (0b0000, 0b1111, 0b0011, 0b0101)]


def pattern_delay(delays, index):
    return delays[index + 1]


def test_model_delay_of_0000_follows_the_ramp_equation(image, tmp_path):
    """I(V) = 27 uA (1 - 0.0167 V) into 1 pF from 2 mV to 0.4 V, released 1.0 ns before slot 0, 1.5 ns to the edge."""
    delays = run(image, tmp_path, model.read_parameters(NOMINAL), SEQUENCE)
    slope = 0.0167
    rise = 1e-12 / (27e-6 * slope) * math.log((1 - slope * 0.002) / (1 - slope * 0.4))
    expected = (-1.0e-9 + rise + 1.5e-9) * 1e12
    assert pattern_delay(delays, 4) == pytest.approx(expected, abs=0.01)


def test_model_span_is_charge_over_current(image, tmp_path):
    """With a flat 27 uA, four ones of 2.5 fC advance the edge by exactly 10 fC / 27 uA."""
    delays = run(image, tmp_path, flat(model.read_parameters(NOMINAL)), SEQUENCE)
    assert pattern_delay(delays, 4) - pattern_delay(delays, 5) == pytest.approx(10e-15 / 27e-6 * 1e12, abs=0.01)


def test_steer_skew_adds_charge_per_run(image, tmp_path):
    """10 ps of skew at 1 uA is 0.01 fC per run: one run in 0011, two in 0101."""
    parameters = flat(model.read_parameters(NOMINAL))
    plain = run(image, tmp_path, parameters, SEQUENCE)
    skewed = run(image, tmp_path, parameters | {"steer_skew_ps": 10.0}, SEQUENCE)
    per_run = 0.01e-15 / 27e-6 * 1e12
    assert plain[7] - skewed[7] == pytest.approx(per_run, abs=0.002)
    assert plain[8] - skewed[8] == pytest.approx(2 * per_run, abs=0.002)
    assert plain[5] == skewed[5]


def test_decision_shift_moves_only_its_pattern(image, tmp_path):
    parameters = model.read_parameters(NOMINAL)
    plain = run(image, tmp_path, parameters, SEQUENCE)
    shifted = run(image, tmp_path, parameters | {"decision_shift_ps_1111": 2.0}, SEQUENCE)
    assert shifted[6] - plain[6] == pytest.approx(2.0, abs=1e-6)
    assert shifted[5] == plain[5]


@pytest.mark.parametrize("case", sorted(FAULTS))
def test_model_refuses_a_faulty_parameter_file(image, tmp_path, case):
    with pytest.raises(MeasurementError, match=FAULTS[case]):
        model_runs.run_model(image, CASES / f"model_{case}.params", model_runs.write_words(tmp_path / "test.words", SEQUENCE),
                             tmp_path / "test.delays")


def test_model_refuses_a_missing_parameter_file(image, tmp_path):
    with pytest.raises(MeasurementError, match="model failed"):
        model_runs.run_model(image, tmp_path / "none.params", model_runs.write_words(tmp_path / "test.words", SEQUENCE),
                             tmp_path / "test.delays")
