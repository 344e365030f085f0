# ------------------------------------------------------------------------------
# model.py: model bench, block runs against the whole circuit
# ------------------------------------------------------------------------------
"""Build the real-number model from block runs at the corner and hold it to the transistors."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, edges, model_blocks, model_runs, model_spectrum, transfer, words
from .waves import MeasurementError, figure, read

FIXED_NAMES = ("cap_pf", "vref_v", "trip_offset_mv", "start_v", "floor_v", "reset_tau_ps", "release_ps", "steer_delay_ps",
               "comp_delay_ps", "latch_delay_ps", "obuf_delay_ps", "steer_skew_ps", "unit_current_ua",
               "current_start_v", "current_step_mv")
PARAMETER_NAMES = (FIXED_NAMES
                   + tuple(f"net_current_ua_{index:03d}" for index in range(model_blocks.CURRENT_POINTS))
                   + tuple(f"charge_fc_{word:04b}" for word in range(16))
                   + tuple(f"decision_shift_ps_{word:04b}" for word in range(16)))
UNIT_CURRENT_UA = 1.0
SKEW_FILE = Path(__file__).resolve().parents[1] / "build" / "flow" / "steer_skew.txt"
SKEW_SOURCE = "the routed modulator (build/flow/steer_skew.txt)"

TONE_RATE = 64
TONE_CYCLES = 4096
TONE_LEAD = 4

FROM_MODEL = "from the model"
FROM_TRANSISTORS = "from the transistors, drawn blocks extracted"
FROM_BLOCKS = "model parameter, from the block runs on transistors"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def write_parameters(path, parameters, note):
    """Write "name value" lines, every parameter exactly once, after one comment line."""
    names = set(parameters)
    if names != set(PARAMETER_NAMES):
        missing, unknown = sorted(set(PARAMETER_NAMES) - names), sorted(names - set(PARAMETER_NAMES))
        raise MeasurementError(f"the parameters lack {missing} and hold unknown {unknown}")
    lines = [f"# {note}"]
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if not math.isfinite(value):
            raise MeasurementError(f"parameter {name} is {value}")
        lines.append(f"{name:<24}{value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameters of a file that the model would accept, or MeasurementError."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts or parts[0].startswith("#"):
            continue
        if len(parts) != 2 or not NUMBER.fullmatch(parts[1]):
            raise MeasurementError(f"{path} line {number} is not \"name value\": {line!r}")
        if parts[0] not in PARAMETER_NAMES:
            raise MeasurementError(f"{path} line {number} names an unknown parameter {parts[0]}")
        if parts[0] in found:
            raise MeasurementError(f"{path} line {number} gives {parts[0]} a second time")
        found[parts[0]] = float(parts[1])
    missing = [name for name in PARAMETER_NAMES if name not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return found


def steer_skew(path=SKEW_FILE):
    """STEER's rise-to-fall delay difference in ps, the larger of the flow's slow and fast corners.

    The flow writes one "slow_ps value" and one "fast_ps value" line. The model takes the larger
    magnitude at every corner, since the routed netlist is timed only at those two.
    """
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; run make flow")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 2 or parts[0] not in ("slow_ps", "fast_ps") or parts[0] in found:
            raise MeasurementError(f"{path} line {number} is not one new slow_ps or fast_ps figure: {line!r}")
        try:
            found[parts[0]] = float(parts[1])
        except ValueError:
            raise MeasurementError(f"{path} line {number} gives {parts[1]!r}, not a number") from None
        if not math.isfinite(found[parts[0]]):
            raise MeasurementError(f"{path} line {number} gives {parts[1]!r}")
    if len(found) != 2:
        raise MeasurementError(f"{path} lacks {'slow_ps' if 'slow_ps' not in found else 'fast_ps'}")
    return max(found.values(), key=abs)


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------
def read_delays(path):
    """{period index: delay in ps} from the model bench's table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["period", "delay_ps"]:
        raise MeasurementError(f"{path}: the first line must be \"period delay_ps\"")
    delays = {}
    last = -1
    for number, line in enumerate(lines[1:], 2):
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            period, delay = int(parts[0]), float(parts[1])
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not \"period delay\": {line!r}") from None
        if not math.isfinite(delay) or period <= last:
            raise MeasurementError(f"{path} line {number}: period {period} out of order or delay {delay}")
        delays[period] = delay
        last = period
    if not delays:
        raise MeasurementError(f"{path} holds no edge")
    return delays


def shaped(delays, sequence, first, count):
    """Delays in ps of the periods that words first to first + count - 1 shape (word k shapes period k + 1)."""
    found = []
    for index in range(first, first + count):
        if index + 1 not in delays:
            raise MeasurementError(f"the model gave no edge in period {index + 1}, shaped by word {index} {sequence[index]}")
        found.append(delays[index + 1])
    return found


def sweep_delays(delays, sequence):
    """{pattern: delay in ps} of the second period of each pair in the transfer sweep."""
    start = words.SETTLING
    table = {}
    for pair in range(len(words.TRANSFER_PATTERNS)):
        index = start + 2 * pair + 1
        mode, word = sequence[index]
        if mode != words.PATTERN or sequence[index - 1] != (mode, word):
            raise MeasurementError(f"word {index} is not the second of a pattern pair")
        table[word & 0xF] = shaped(delays, sequence, index, 1)[0]
    return table


def agreement_index():
    """Index of the first word of the held agreement pattern in the model bench's sequence."""
    return words.SETTLING + 2 * len(words.TRANSFER_PATTERNS) + 2 * len(words.MEMORY_PREDECESSORS)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def pattern_error(model, transistors):
    """(pattern, model - transistors) of the pattern with the largest magnitude of difference."""
    if sorted(model) != sorted(transistors) or len(model) != 16:
        raise MeasurementError(f"the pattern tables differ: {sorted(model)} against {sorted(transistors)}")
    worst = max(model, key=lambda word: abs(model[word] - transistors[word]))
    return worst, model[worst] - transistors[worst]


def agreement(model_mean, transistor_mean, full_scale):
    """Magnitude of the difference in % of the transistors' full scale."""
    if not full_scale > 0:
        raise MeasurementError(f"the transistors' full scale is {full_scale}, not positive")
    return abs(model_mean - transistor_mean) / full_scale * 100


def tone_sequence(amplitude=words.TONE_AMPLITUDE, rate=TONE_RATE, cycles=TONE_CYCLES):
    """A few pattern periods, then the tone in modulator mode for a whole number of its cycles."""
    cycle = words.tone(rate, amplitude)
    return ([(words.PATTERN, words.SETTLING_PATTERN)] * TONE_LEAD
            + [(words.MODULATOR, word) for _ in range(cycles) for word in cycle]
            + [(words.MODULATOR, 0)])


def tone_delays(delays, sequence, rate=TONE_RATE, cycles=TONE_CYCLES):
    return shaped(delays, sequence, TONE_LEAD, rate * cycles)


def said(name, value, source, digits=6):
    return f"{figure(name, value, digits)}  ({source})"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def transistor_figures(record, vdd, vddd, vref):
    """(pattern table in ps, mean of the held pattern in ps, settling step in ps) from the whole circuit."""
    count = 2 * len(words.TRANSFER_PATTERNS) + 2 * len(words.MEMORY_PREDECESSORS) + words.AGREEMENT_PERIODS
    periods, pairs, settling = edges.bench_periods(record, vdd, vddd, vref, "model", count)
    missing = edges.missing_edges(periods)
    if missing:
        raise MeasurementError(f"the whole circuit missed {missing} edges")
    sweep = pairs[:2 * len(words.TRANSFER_PATTERNS)]
    table = {word: delay * 1e12 for word, delay in transfer.pattern_delays(sweep[1::2]).items()}
    held = [period.delay for _, _, word, period in pairs[-words.AGREEMENT_PERIODS:]]
    if any(word & 0xF != words.AGREEMENT_PATTERN for _, _, word, _ in pairs[-words.AGREEMENT_PERIODS:]):
        raise MeasurementError("the last periods of the whole-circuit run do not hold the agreement pattern")
    return table, float(np.mean(held)) * 1e12, settling * 1e12


def decision(folder, vdd, vddd):
    """(trip offset in V, VREF in V, delays, report) from the trip and decision records in folder."""
    trip = read(folder / "trip.dat", scale="v-sweep")
    offset = model_blocks.trip_offset(trip, vdd)
    vref = float(np.median(trip["reference"]))
    delays, report = model_blocks.decision_figures(read(folder / "decision.dat"), vdd, vddd, vref, offset)
    return offset, vref, delays, report


def stop_spice(started):
    process, log = started
    process.kill()
    process.wait()
    log.close()


def start_runs(folder, vdd, vddd):
    """Start the whole circuit, then run the block decks beside it. Returns the whole circuit's deck and process.

    The decision and ramp runs go side by side after the short trip sweep, so that the block
    figures are ready about when the whole circuit ends. At most three simulations run at once.
    """
    corner = {"vdd": vdd, "vddd": vddd}
    model_runs.link_image(folder)
    names = ("pj_model_whole", "pj_model_trip", "pj_model_decision", "pj_model_ramp")
    decks = {name: model_runs.write_deck(name, folder, corner) for name in names}
    running = [model_runs.start_spice(decks["pj_model_whole"])]
    try:
        model_runs.finish_spice(decks["pj_model_trip"], model_runs.start_spice(decks["pj_model_trip"]))
        blocks = {}
        for name in ("pj_model_decision", "pj_model_ramp"):
            blocks[name] = model_runs.start_spice(decks[name])
            running.append(blocks[name])
        for name, started in blocks.items():
            model_runs.finish_spice(decks[name], started)
            running.remove(started)
    except BaseException:
        for started in running:
            stop_spice(started)
        raise
    return decks["pj_model_whole"], running[0]


def block_parameters(folder, vdd, vddd, skew):
    """(model parameters, report) from the ramp, trip and decision records in folder."""
    offset, vref, delays, report = decision(folder, vdd, vddd)
    parameters, ramp_report = model_blocks.ramp_figures(read(folder / "ramp.dat"), vdd, vddd, vref, vref + offset)

    # The comparator's own delay drifts for tens of periods after the operating point, so the
    # settled ramp run gives it, and the decision run's figure after ten periods is only printed.
    report["decision_comp_delay_ps"] = delays.pop("comp_delay_ps")
    parameters |= delays
    parameters |= {"vref_v": vref, "trip_offset_mv": offset * 1e3, "steer_skew_ps": skew, "unit_current_ua": UNIT_CURRENT_UA}
    return parameters, ramp_report | report


def run_model(folder, parameters, skew):
    """Write the parameter files and run the model on the pattern and tone sequences. Returns both tables' paths.

    The pattern sequence runs without the routed STEER skew, because the transistor reference it is
    compared with drives STEER from the bench's bridge and kit buffer, whose own skew the block runs
    already carry. The tone runs with it, as the routed modulator would drive the core.
    """
    corner = os.environ.get('SIGNOFF_CORNER', '?')
    tone_params = folder / "pj_model.params"
    write_parameters(tone_params, parameters, f"pj_model.params: block runs at corner {corner}, "
                                              f"STEER skew {skew:g} ps from {SKEW_SOURCE}")
    pattern_params = folder / "pj_model_bench_steer.params"
    write_parameters(pattern_params, parameters | {"steer_skew_ps": 0.0},
                     f"pj_model_bench_steer.params: block runs at corner {corner}, no routed STEER skew")
    image = model_runs.compile_model(folder)
    pattern = model_runs.run_model(image, pattern_params,
                                   model_runs.write_words(folder / "pattern.words", words.words("model")),
                                   folder / "pattern.delays")
    tone = model_runs.run_model(image, tone_params, model_runs.write_words(folder / "tone.words", tone_sequence()),
                                folder / "tone.delays")
    return pattern, tone


def compare(folder, parameters, report, pattern_out, tone_out, vdd, vddd):
    """Figure lines of the model against the whole circuit's record in folder."""
    record = read(folder / "whole.dat")
    transistors, transistor_held, settling = transistor_figures(record, vdd, vddd, float(np.median(record["vref"])))
    pattern_words = words.words("model")
    pattern_delays = read_delays(pattern_out)
    model = sweep_delays(pattern_delays, pattern_words)
    model_held = float(np.mean(shaped(pattern_delays, pattern_words, agreement_index(), words.AGREEMENT_PERIODS)))
    full_scale = transistors[0b0000] - transistors[0b1111]
    worst, error = pattern_error(model, transistors)
    sequence = tone_delays(read_delays(tone_out), tone_sequence())
    _, levels = model_spectrum.harmonic_levels(sequence, TONE_RATE)
    order, harmonic = model_spectrum.worst_harmonic(levels)

    # row figures
    lines = [
        said("agreement_pct_fs", agreement(model_held, transistor_held, full_scale), f"{FROM_MODEL}, pattern "
             f"{words.AGREEMENT_PATTERN:04b} over {words.AGREEMENT_PERIODS} periods against the transistors"),
        said("harmonic_dbc", harmonic, f"{FROM_MODEL}, harmonic {order} of an 80% tone at 1/{TONE_RATE}, "
             f"{len(sequence)} periods"),
        said("pattern_error_ps", abs(error), f"{FROM_MODEL}, worst of 16 settled patterns against the transistors, "
             f"pattern {worst:04b}"),
    ]

    # model and transistor detail
    lines += [said(f"harmonic_{order}_dbc", level, FROM_MODEL) for order, level in levels.items()]
    lines.append(said("tone_amplitude_ps", model_spectrum.tone_amplitude(sequence, TONE_RATE), FROM_MODEL))
    lines += [said("model_p1011_ps", model_held, FROM_MODEL), said("transistor_p1011_ps", transistor_held, FROM_TRANSISTORS),
              said("transistor_span_ps", full_scale, FROM_TRANSISTORS),
              said("model_span_ps", model[0b0000] - model[0b1111], FROM_MODEL),
              said("transistor_settling_step_ps", settling, FROM_TRANSISTORS)]
    lines += [said(f"pattern_error_p{word:04b}_ps", model[word] - transistors[word], f"{FROM_MODEL} less {FROM_TRANSISTORS}")
              for word in sorted(model)]

    # parameters used
    lines += [said(name, parameters[name], FROM_BLOCKS if name != "steer_skew_ps" else f"model parameter, from {SKEW_SOURCE}")
              for name in ("cap_pf", "start_v", "floor_v", "reset_tau_ps", "release_ps", "steer_delay_ps", "trip_offset_mv",
                           "comp_delay_ps", "latch_delay_ps", "obuf_delay_ps", "steer_skew_ps")]
    lines += [said(f"charge_p{word:04b}_fc", parameters[f"charge_fc_{word:04b}"], FROM_BLOCKS) for word in range(16)]
    lines += [said(f"decision_shift_p{word:04b}_ps", parameters[f"decision_shift_ps_{word:04b}"], FROM_BLOCKS)
              for word in range(16)]
    lines += [said(f"block_{name}", value, "block runs on transistors") for name, value in report.items() if value is not None]
    return lines


def measure(folder, vdd, vddd, skew):
    whole_deck, whole = start_runs(folder, vdd, vddd)
    try:
        parameters, report = block_parameters(folder, vdd, vddd, skew)
        pattern_out, tone_out = run_model(folder, parameters, skew)
    except BaseException:
        stop_spice(whole)
        raise
    model_runs.finish_spice(whole_deck, whole)
    return compare(folder, parameters, report, pattern_out, tone_out, vdd, vddd)


def main():
    try:
        folder = Path(model_runs.environment("SIGNOFF_DIR"))
        skew = steer_skew()
        print(f"model bench: STEER skew {skew:g} ps from {SKEW_SOURCE}", file=sys.stderr)
        lines = measure(folder, bench.setting("vdd"), bench.setting("vddd"), skew)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
