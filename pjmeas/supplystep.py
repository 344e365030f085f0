# ------------------------------------------------------------------------------
# supplystep.py: output delay after a step of VDDA
# ------------------------------------------------------------------------------
"""Figures of the supply-step bench, and the record of its runs kept outside CI.

The bench settles as the transfer bench does, then steps VDDA up and later back down. Each step
is judged on the output delay of every period against the delay settled before it: the shift in
the period that holds the step, the largest shift in the periods after it, the settled change,
and the time from the step until every delay stays within WITHIN of the delay settled after it.

The period that holds the step also takes the supply's direct coupling onto the ramp, which
depends on where in the period the step lands and not on the IREF pin, so the periods after it
are given apart.
"""

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench, edges, words
from .powerup import FINAL, WITHIN, sink_current
from .waves import MeasurementError, average, crossings, figure

# the sink's reference, the nominal IREF
SINK_CURRENT = 10e-6

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CAPACITANCES = ["0", "0.5p", "2p"]
FOLDER = Path("build/signoff/supplystep")
CONFIG = "signoff/records/supplystep.toml"
FIGURES = ["step_mv", "step_phase_ns", "settled_delay_ns", "up_step_period_ps", "up_after_ps", "up_change_ps",
           "up_return_ns", "down_step_period_ps", "down_after_ps", "down_change_ps", "down_return_ns", "shift_ps",
           "after_shift_ps", "sensitivity_ps_per_mv", "after_sensitivity_ps_per_mv", "settled_sensitivity_ps_per_mv",
           "return_ns", "missing_edges", "sink_ua", "iref_pin_mv"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def steps(record, vdd):
    """(time of the rise, time of the fall, size of the step) of VDDA, in seconds and volts."""
    time, supply = record.time, record["vdda"]
    size = float(np.max(supply)) - float(supply[0])
    if size <= 1e-3:
        raise MeasurementError(f"VDDA rises by {size * 1e3:.3g} mV at most, so the record holds no step")
    if abs(supply[0] - vdd) > 1e-3:
        raise MeasurementError(f"VDDA starts at {supply[0]:.4g} V, not at the corner's {vdd:.4g} V")
    middle = supply[0] + size / 2
    rises = crossings(time, supply, middle)
    falls = crossings(time, supply, middle, rising=False)
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise MeasurementError(f"VDDA must step up once and then down once; it rises {rises.size} "
                               f"and falls {falls.size} times")
    return float(rises[0]), float(falls[0]), size


def settled_before(record, periods, vref, moment, what):
    """Mean delay of the last FINAL periods that end before moment, whose last two crossings must agree."""
    before = [period for period in periods if period.stop <= moment][-FINAL:]
    if len(before) < FINAL:
        raise MeasurementError(f"fewer than {FINAL} periods end before {what}")
    delays = [period.delay for period in before]
    if None in delays:
        raise MeasurementError(f"a period before {what} gives no single edge")
    moments = [edges.ramp_crossing(record, period, vref) for period in before[-2:]]
    if None in moments:
        raise MeasurementError(f"a period before {what} gives no ramp crossing")
    if abs(moments[1] - moments[0]) > edges.SETTLED:
        raise MeasurementError(f"RAMP's crossing still moves by {(moments[1] - moments[0]) * 1e12:.3f} ps a period "
                               f"before {what}, more than {edges.SETTLED * 1e12:g} ps, so it has not settled")
    return float(np.mean(delays))


def response(periods, moment, start_delay, final_delay, what):
    """(shift in the period that holds the step, largest shift in the periods after it, time from the step
    until every delay stays within WITHIN of final_delay), shifts from start_delay.

    The periods are those that end after the step, up to the next one. A delay missing there fails,
    since no figure is known without it.
    """
    if len(periods) < 2 or not periods[0].start <= moment < periods[0].stop:
        raise MeasurementError(f"the record holds no period over {what} and after it")
    delays = [period.delay for period in periods]
    if None in delays:
        missing = [period.index for period in periods if period.delay is None]
        raise MeasurementError(f"periods {missing} after {what} give no single edge")
    shifts = np.array(delays) - start_delay
    later = shifts[1:]
    first = len(periods)
    for index in reversed(range(len(periods))):
        if abs(delays[index] - final_delay) > WITHIN:
            break
        first = index
    if first == len(periods):
        raise MeasurementError(f"the delay after {what} never stays within {WITHIN * 1e12:g} ps of its settled value")
    return float(shifts[0]), float(later[np.argmax(np.abs(later))]), max(0.0, periods[first].start - moment)


def worst(*values):
    """The value of largest size."""
    return max(values, key=abs)


def measure(record, vdd, vddd, vref):
    periods, _, _ = edges.bench_periods(record, vdd, vddd, vref, "supplystep", 1)
    rise, fall, size = steps(record, vdd)
    settled = [period for period in periods if period.index > words.SETTLING]
    start = settled_before(record, settled, vref, rise, "the step up")
    high = settled_before(record, settled, vref, fall, "the step down")
    end = settled_before(record, settled, vref, record.time[-1], "the end of the record")

    up_periods = [period for period in settled if rise < period.stop <= fall]
    down_periods = [period for period in settled if period.stop > fall]
    up_step, up_after, up_return = response(up_periods, rise, start, high, "the step up")
    down_step, down_after, down_return = response(down_periods, fall, high, end, "the step down")

    shift = abs(worst(up_step, up_after, down_step, down_after))
    after = abs(worst(up_after, down_after))
    millivolts = size * 1e3
    before = [period for period in settled if period.stop <= rise][-FINAL:]
    sink = sink_current(record, "isink", before[0].start, before[-1].stop, SINK_CURRENT)
    pin = average(record.time, record["iref"], before[0].start, before[-1].stop)
    return [figure("step_mv", millivolts),
            figure("step_phase_ns", (rise - up_periods[0].start) * 1e9),
            figure("settled_delay_ns", start * 1e9),
            figure("up_step_period_ps", up_step * 1e12),
            figure("up_after_ps", up_after * 1e12),
            figure("up_change_ps", (high - start) * 1e12),
            figure("up_return_ns", up_return * 1e9),
            figure("down_step_period_ps", down_step * 1e12),
            figure("down_after_ps", down_after * 1e12),
            figure("down_change_ps", (end - high) * 1e12),
            figure("down_return_ns", down_return * 1e9),
            figure("shift_ps", shift * 1e12),
            figure("after_shift_ps", after * 1e12),
            figure("sensitivity_ps_per_mv", shift * 1e12 / millivolts),
            figure("after_sensitivity_ps_per_mv", after * 1e12 / millivolts),
            figure("settled_sensitivity_ps_per_mv", (high - start) * 1e12 / millivolts),
            figure("return_ns", max(up_return, down_return) * 1e9),
            figure("missing_edges", edges.missing_edges(settled)),
            figure("sink_ua", sink * 1e6),
            figure("iref_pin_mv", pin * 1e3)]


# ------------------------------------------------------------------------------
# Record outside CI
# ------------------------------------------------------------------------------
def figures_of(log):
    """The figures that one run's measurement printed, all of FIGURES or none."""
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in FIGURES:
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasurementError(f"{log}: {name} reads {value!r}, not a number") from None
    lacking = [name for name in FIGURES if name not in found]
    if lacking:
        raise MeasurementError(f"{log} lacks {', '.join(lacking)}")
    return found


def run(root, corner, capacitance):
    """(corner, pin capacitance, figures or None, status) of one run in its own folder."""
    folder = root / f"{corner}_cpin{capacitance}"
    command = ["signoff", "sim", CONFIG, "supplystep", "--corner", corner, "--at", f"cpin={capacitance}",
               "--out", str(folder), "-j", "1"]
    completed = subprocess.run(command, capture_output=True, text=True)
    logs = sorted((folder / "spec" / "supplystep").glob(f"{corner}*/post.log"))
    try:
        if len(logs) != 1:
            raise MeasurementError(f"{folder} holds {len(logs)} measurement logs, not one")
        figures = figures_of(logs[0])
        missing = int(figures["missing_edges"])
        return corner, capacitance, figures, f"measured, {missing} missing edges" if missing else "measured"
    except MeasurementError as error:
        last = (completed.stdout + completed.stderr).strip().splitlines()[-1:] or ["no output"]
        return corner, capacitance, None, f"failed: {error}; {last[0]}"


def markdown(found):
    lines = [
        "<!-- Generated by `make supplystep` (pjmeas/supplystep.py); do not edit by hand. -->",
        "# poise-jitter: supply step",
        "",
        "The whole circuit settles as on the transfer bench with pattern 0101, IREF drawn at 10 µA by a",
        "cascoded NMOS sink and a capacitor from the IREF pin to ground. VDDA then steps up by 24 mV over",
        "2 ns and back down 1.5 µs later. Each output delay is compared with the delay settled before the",
        "step (drawn blocks extracted). The period that holds the step also takes the supply's direct",
        "coupling onto the ramp, so its shift is given apart from the largest shift of the periods after",
        "it. Both are given as up / down, and the delay falls when VDDA rises. The sensitivity is the",
        "largest shift over the step, the settled sensitivity is the settled change over the step, and",
        "the return time runs from the step until every delay stays within 1 ps of its settled value.",
        "The results are given in the table below.",
        "",
        "| Corner | Pin capacitance | Settled delay (ns) | Step in its period (ns) | Shift in that period (ps) "
        "| Shift after it (ps) | Sensitivity (ps/mV) | Settled sensitivity (ps/mV) | Return (ns) | Run |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, capacitance, figures, status in found:
        if figures is None:
            lines.append(f"| {corner} | {capacitance}F | | | | | | | | {status} |")
            continue
        lines.append(f"| {corner} | {capacitance}F | {figures['settled_delay_ns']:.4f} | {figures['step_phase_ns']:.1f} "
                     f"| {figures['up_step_period_ps']:.1f} / {figures['down_step_period_ps']:.1f} "
                     f"| {figures['up_after_ps']:.1f} / {figures['down_after_ps']:.1f} "
                     f"| {figures['sensitivity_ps_per_mv']:.2f} | {figures['settled_sensitivity_ps_per_mv']:.3f} "
                     f"| {figures['return_ns']:.0f} | {status} |")
    return "\n".join(lines) + "\n"


def record_main(arguments):
    corners = arguments.corner or CORNERS
    capacitances = arguments.cpin or CAPACITANCES
    runs = [(corner, capacitance) for capacitance in capacitances for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        found = list(pool.map(lambda point: run(arguments.folder, *point), runs))
    arguments.record.write_text(markdown(found))
    failed = [item for item in found if item[2] is None]
    print(f"{len(found) - len(failed)} of {len(found)} runs measured; written to {arguments.record}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pjmeas.supplystep", description=__doc__.splitlines()[0])
    parser.add_argument("--record", type=Path, help="run the record and write it here, in place of measuring one run")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one core each")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--cpin", action="append", help="only these pin capacitances, as 0.5p")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="root of the run folders")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.record is not None:
        return record_main(arguments)
    return bench.run("supplystep", measure)


if __name__ == "__main__":
    sys.exit(main())
