# ------------------------------------------------------------------------------
# bench.py: entry point shared by the bench scripts
# ------------------------------------------------------------------------------
"""Run one measurement on the record that a bench deck wrote, and print its figures."""

import os
import sys
from pathlib import Path

import numpy as np

from . import waves


def setting(name):
    """A number that the sign-off tool passes as SIGNOFF_<NAME>."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise waves.MeasurementError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(text)
    except ValueError:
        raise waves.MeasurementError(f"SIGNOFF_{name.upper()} is {text!r}, not a number") from None


def run(name, measure, folder=None):
    """Read NAME.dat in the run folder, measure it and print the figures. Exit status 1 on a bad record."""
    try:
        folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
        record = waves.read(folder / f"{name}.dat")
        vref = float(np.median(record["vref"]))
        lines = measure(record, setting("vdd"), setting("vddd"), vref)
    except waves.MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
