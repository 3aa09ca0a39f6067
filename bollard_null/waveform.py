import math
import os
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def environment_float(name):
    """A number from the environment, or None where it is not set."""
    return float(os.environ[name]) if name in os.environ else None


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors on one time axis."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
        if any(not math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    for column in range(1, columns):
        if not np.array_equal(data[:, 2 * column], time):
            raise MeasurementError(f"{path}: column {column} has its own time axis")
    return time, [data[:, 2 * column + 1] for column in range(columns)]


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not stop > start:
        raise MeasurementError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def rising_edges(time, value, threshold):
    """Times at which `value` rises through `threshold`, interpolated."""
    return falling_edges(time, -np.asarray(value), -threshold)


def falling_edges(time, value, threshold):
    """Times at which `value` falls through `threshold`, interpolated."""
    value = np.asarray(value)
    above = value > threshold
    indices = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for index in indices:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        edges.append(float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)))
    return edges
