# ------------------------------------------------------------------------------
# rtl.py: figures of the modulator's Icarus benches
# ------------------------------------------------------------------------------
"""Run the modulator's compiled benches in vvp and print their figures, summed over the benches."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from .waves import MeasurementError

FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"\d+")


def figures(text, source):
    """Each of FIGURES exactly once in a bench's output, as a count."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if match is None:
            continue
        name, value = match.groups()
        if name not in FIGURES:
            raise MeasurementError(f"{source} line {number}: {name} is not a figure of the bench")
        if name in found:
            raise MeasurementError(f"{source} line {number}: {name} is printed a second time")
        if not COUNT.fullmatch(value):
            raise MeasurementError(f"{source} line {number}: {name} is {value!r}, not a count")
        found[name] = int(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)} printed")
    return found


def report_lines(text):
    """The bench's own lines, without its figures, which are printed once summed."""
    return [line for line in text.splitlines() if FIGURE_LINE.match(line) is None]


def run_image(image, plusargs, runner=("vvp", "-n")):
    """Output of one compiled bench. A missing image or a non-zero exit fails."""
    image = Path(image)
    if not image.is_file():
        raise MeasurementError(f"{image} is missing")
    result = subprocess.run([*runner, str(image), *plusargs], capture_output=True, text=True)
    for line in report_lines(result.stdout):
        print(line)
    if result.stderr:
        print(result.stderr, end="", file=sys.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{image}: vvp exited with status {result.returncode}")
    return result.stdout


def totals(outputs):
    """Sum of every figure over (source, text) pairs."""
    summed = dict.fromkeys(FIGURES, 0)
    for source, text in outputs:
        for name, value in figures(text, source).items():
            summed[name] += value
    return summed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pjmeas.rtl", description=__doc__.splitlines()[0])
    parser.add_argument("--strict", action="store_true", help="exit 1 unless every figure is 0")
    parser.add_argument("images", nargs="+", help="compiled benches, then +plusargs passed to each")
    arguments = parser.parse_args(argv)
    images = [item for item in arguments.images if not item.startswith("+")]
    plusargs = [item for item in arguments.images if item.startswith("+")]

    try:
        if not images:
            raise MeasurementError("no compiled bench given")
        summed = totals([(image, run_image(image, plusargs)) for image in images])
    except MeasurementError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {summed[name]}")
    if arguments.strict and any(summed.values()):
        print("rtl: " + ", ".join(f"{name} {value}" for name, value in summed.items()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
