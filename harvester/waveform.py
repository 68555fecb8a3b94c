"""Edges, averages and windows of sampled transient waveforms."""
import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, names, vectors=None, stop=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    names are the keys of the returned columns. vectors, when given, are the vector names that
    the header must carry in the same order, and stop is the time that the run must reach.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
        data = np.loadtxt(rows.splitlines(), ndmin=2) if rows.strip() else np.empty((0, len(header)))
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(header) != len(names) + 1:
        raise MeasurementError(f"{path}: {len(header)} columns, expected time and {len(names)}")
    if vectors is not None:
        if len(vectors) != len(names):
            raise MeasurementError(f"{len(names)} names for {len(vectors)} vectors")
        expected = ["time"] + [vector.lower() for vector in vectors]
        found = [column.lower() for column in header]
        if found != expected:
            wrong = [f"{got} for {want}" for got, want in zip(found, expected) if got != want]
            raise MeasurementError(f"{path}: columns {', '.join(wrong)}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: no usable rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not numbers")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")

    # ngspice ends a run that it abandons without an error line, so a short file is refused
    if stop is not None and columns["time"][-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: the run ends at {columns['time'][-1]:g} s, before {stop:g} s")
    return columns


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, at):
    return np.interp(at, time, values)


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} outside the run {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([sample(time, values, start)], values[inside], [sample(time, values, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def extremes(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("empty window")
    return float(values[inside].min()), float(values[inside].max())


def window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} outside the run {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([sample(time, values, start)], values[inside], [sample(time, values, stop)]))
    return t, v


def time_above(time, values, limit):
    """Total time for which values exceed limit, by linear interpolation of each step."""
    step = np.diff(time)
    v0, v1 = values[:-1], values[1:]
    total = float(np.sum(step[(v0 > limit) & (v1 > limit)]))
    rising = (v0 <= limit) & (v1 > limit)
    total += float(np.sum(step[rising] * (v1[rising] - limit) / (v1[rising] - v0[rising])))
    falling = (v0 > limit) & (v1 <= limit)
    total += float(np.sum(step[falling] * (v0[falling] - limit) / (v0[falling] - v1[falling])))
    return total


def time_beyond(time, values, limit):
    """Total time for which abs(values) exceeds limit."""
    return time_above(time, np.abs(values), limit)
