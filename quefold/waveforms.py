"""Tables written by ngspice's wrdata, read strictly."""

from pathlib import Path

import numpy as np

from . import MeasurementError


def read_table(path, columns):
    """The named columns of a wrdata table written with wr_vecnames and wr_singlescale.

    Returns a dict of name to array. Every row must hold one number a column, and every asked column must be there.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    table = {}
    for name in columns:
        if name.lower() not in names:
            raise MeasurementError(f"{path}: no column {name} (has {', '.join(names)})")
        table[name] = data[:, names.index(name.lower())]
    return table


def average(time, value, start, stop):
    """Time average of a waveform sampled at uneven steps, by the trapezoid rule over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not start < stop:
        raise MeasurementError(f"empty window {start} .. {stop}")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window {start} .. {stop} lies outside the waveform ({time[0]} .. {time[-1]})")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))
