"""Waveform files written by ngspice's wrdata, and the crossings read from them."""

import math
import sys

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or figure that can't be measured."""


def read_wrdata(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by vector name, with the scale under "time"
    (or under the file's own first name). Every row must parse and be finite.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise MeasurementError(f"{path}: no header line (set wr_vecnames)")
    if len({name.lower() for name in names}) != len(names):
        raise MeasurementError(f"{path}: repeated column names {names} (set wr_singlescale)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value not finite")
        rows.append(values)

    table = np.array(rows)
    data = {name.lower(): table[:, column] for column, name in enumerate(names)}
    scale = names[0].lower()
    if scale != "time":
        data["time"] = data[scale]
    if np.any(np.diff(data["time"]) < 0):
        raise MeasurementError(f"{path}: scale is not monotonic")

    missing = [name for name in required if name.lower() not in data]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {missing}")
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level, direction="rise", start=None, stop=None):
    """Interpolated times at which v crosses level, in the given direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if direction == "rise":
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise ValueError(f"direction {direction!r}")
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def first_crossing(t, v, level, direction="rise", start=None, stop=None, what="signal"):
    """The first crossing inside [start, stop]; raises if there is none."""
    times = crossings(t, v, level, direction, start, stop)
    if len(times) == 0:
        raise MeasurementError(f"{what} does not {direction} through {level:g} between {start} and {stop}")
    return float(times[0])


def value_at(t, v, when):
    """v interpolated at time when, which must lie inside the record."""
    t = np.asarray(t, dtype=float)
    if when < t[0] or when > t[-1]:
        raise MeasurementError(f"time {when:g} outside the record {t[0]:g} to {t[-1]:g}")
    return float(np.interp(when, t, v))


def report(name, value, stream=None):
    """Print one figure as signoff reads it; a figure that is not finite is an error."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", file=stream or sys.stdout)
