# ------------------------------------------------------------------------------
# waves.py: waveform records and threshold crossings
# ------------------------------------------------------------------------------
"""Read the tables that the benches write with wrdata, and find edges in them."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """The record cannot give the figure: missing, garbled or out of order."""


class Record:
    """Vectors of one run on a single scale (time or frequency), by lower-case name."""

    def __init__(self, columns):
        self.columns = columns

    @property
    def time(self):
        return self["time"]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasurementError(f"the record has no vector {name}; it has {', '.join(self.columns)}")
        return self.columns[key]


def read(path, scale="time"):
    """Read a wrdata table written with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")

    # header and body
    names = [name.lower() for name in lines[0]]
    if names[0] != scale or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: the first line must name {scale} and then each vector once, not {lines[0]}")
    if any(len(words) != len(names) for words in lines[1:]):
        raise MeasurementError(f"{path}: every line needs {len(names)} numbers")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: a line that is not numbers ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the record holds nan or inf")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {scale} does not rise strictly")
    return Record({name: table[:, index] for index, name in enumerate(names)})


def crossings(time, values, level, rising=True):
    """Times at which values pass level in one direction, by linear interpolation."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("a crossing needs time and values of one length, two points at least")
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[index], values[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, moment):
    """The interpolated value at one moment inside the record."""
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, values))


def average(time, values, start, stop):
    """Time average of values between start and stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(moments, time, values)
    return float(np.sum(np.diff(moments) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def figure(name, value, digits=6):
    """One figure line as the sign-off tool reads it."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} has no finite value")
    return f"{name} = {value:.{digits}g}"
