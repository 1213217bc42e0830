"""Waveform tables and edges"""

import numpy as np


class MeasurementError(ValueError):
    """A waveform file that cannot give the figure asked for."""


def read_table(path, required):
    """Read an ngspice wrdata table with one time column and named vectors."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error

    if not header or header[0] != "time":
        raise MeasurementError(f"{path} has no header line starting with 'time'")

    # Check every row before converting, so a cut or garbled line names itself
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasurementError(f"{path} line {number} has {len(row)} fields, expected {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number: {error}") from error
    if data.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    table = {name: data[:, column] for column, name in enumerate(header)}
    missing = [name for name in required if name not in table]
    if missing:
        raise MeasurementError(f"{path} lacks the vectors {', '.join(missing)}")
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasurementError(f"{path} has a time column that does not increase")
    return table


def crossings(time, value, threshold, rising=True):
    """Times at which value crosses threshold in one direction, linearly interpolated."""
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # Interpolate between the two samples around each crossing
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Values at the given times, linearly interpolated."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("a sample time lies outside the simulated interval")
    return np.interp(at, time, value)
