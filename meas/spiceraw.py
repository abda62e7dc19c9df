"""Read ngspice's binary raw files (real transient plots)."""

import numpy as np


class RawError(ValueError):
    """The raw file can't be read."""


def read(path):
    """{vector name in lower case: numpy array} of the first plot in the file."""
    with open(path, "rb") as stream:
        blob = stream.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").split("\n")
    fields, names = {}, []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            names = [row.split()[1].lower() for row in header[number + 1:] if row.strip()]
            break
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: a complex plot is not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count") from None
    if len(names) != count or count == 0:
        raise RawError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if points == 0 or data.size < count * points:
        raise RawError(f"{path}: the run holds {data.size // count} of {points} points")
    table = data[: count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def crossing(time, values, level, start, rising=True):
    """First time after `start` at which `values` crosses `level` in the given direction, or nan."""
    begin = int(np.searchsorted(time, start))
    above = values[begin:] > level
    change = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    if change.size == 0:
        return float("nan")
    k = begin + int(change[0])
    v0, v1 = values[k], values[k + 1]
    return float(time[k] + (time[k + 1] - time[k]) * (level - v0) / (v1 - v0))


def at(time, values, when):
    """Value at time `when`, by linear interpolation."""
    if not time[0] <= when <= time[-1]:
        raise RawError(f"{when:g} s lies outside the run")
    return float(np.interp(when, time, values))


def mean(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own steps."""
    if not (time[0] <= start < stop <= time[-1]):
        raise RawError(f"the window {start:g}..{stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))
