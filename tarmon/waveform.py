"""Waveforms written by ngspice's wrdata, and the events read from them."""

import math
import os

import numpy as np


class MeasurementError(RuntimeError):
    pass


def load(path, names=None):
    """Read a wrdata file written with wr_vecnames and wr_singlescale set."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsed line") from None
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: first column is not time")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise MeasurementError(f"{path}: no column {name}")
    return columns


def crossings(time, value, level, direction):
    """Interpolated times at which value crosses level; direction is 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for i in index:
        v0, v1 = value[i], value[i + 1]
        t0, t1 = time[i], time[i + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def first_crossing(time, value, level, direction, after=-math.inf):
    for instant in crossings(time, value, level, direction):
        if instant >= after:
            return instant
    return None


def at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"{instant:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(instant, time, value))


def logic_level(level, supply):
    """A node read as logic: within 10 % of a rail, else the waveform is garbled."""
    if supply <= 0:
        raise MeasurementError(f"supply of {supply} V")
    if level >= 0.9 * supply:
        return True
    if level <= 0.1 * supply:
        return False
    raise MeasurementError(f"level {level:.3f} V is not within 10 % of a rail of {supply:.3f} V")


def worst(values, key=abs):
    """The value that is worst by key; every value must be there."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick a worst from")
    if any(value is None or not math.isfinite(value) for value in values):
        raise MeasurementError("a value is missing")
    return max(values, key=key)
