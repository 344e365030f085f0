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


def check_log(path):
    """Fail a run whose operating point only converged through ngspice's transient fallback.

    The bias lines then start from wherever that transient left them, and VBP settles over tens
    of periods, far longer than a bench's settling periods.
    """
    if not path.is_file():
        raise waves.MeasurementError(f"{path} is missing")
    if "Transient op started" in path.read_text(errors="replace"):
        raise waves.MeasurementError(f"{path}: the operating point converged only through the transient fallback")


def run(name, measure, folder=None):
    """Read NAME.dat in the run folder, measure it and print the figures. Exit status 1 on a bad record."""
    try:
        folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
        check_log(folder / "run.log")
        record = waves.read(folder / f"{name}.dat")
        vref = float(np.median(record["vref"]))
        lines = measure(record, setting("vdd"), setting("vddd"), vref)
    except waves.MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
