"""Tables written by ngspice's wrdata, read strictly."""

from pathlib import Path

import numpy as np

from . import MeasurementError


def read_table(path, columns, least=2):
    """The named columns of a wrdata table written with wr_vecnames and wr_singlescale.

    Returns a dict of name to array. Every row must hold one number a column, every asked column must be there,
    and there must be `least` rows or more (1 for an operating point or a one-frequency ac run).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < least + 1:
        raise MeasurementError(f"{path}: fewer than {least} rows of data")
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


def read_vcd(path, names):
    """Value changes of single-bit wires in a VCD file, as {name: (times in s, values)}.

    Values are 1, 0, or -1 for an unknown or floating bit. Every asked wire must be declared.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such VCD file")
    words = path.read_text().split()
    scale, codes, position = None, {}, 0
    while position < len(words) and words[position] != "$enddefinitions":
        word = words[position]
        if word == "$timescale":
            text = "".join(words[position + 1:words.index("$end", position)])
            units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            number = text.rstrip("munpfs")
            if text[len(number):] not in units or not number.isdigit():
                raise MeasurementError(f"{path}: timescale '{text}' not understood")
            scale = int(number) * units[text[len(number):]]
        elif word == "$var":
            if words[position + 2] != "1":
                raise MeasurementError(f"{path}: {words[position + 4]} is not a single bit")
            codes[words[position + 3]] = words[position + 4]
        position += 1
    if position == len(words) or scale is None:
        raise MeasurementError(f"{path}: no timescale or no end of definitions")
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasurementError(f"{path}: no wire {', '.join(missing)}")
    changes = {name: ([], []) for name in codes.values()}
    time = 0.0
    for word in words[position + 2:]:
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            try:
                time = int(word[1:]) * scale
            except ValueError:
                raise MeasurementError(f"{path}: bad time '{word}'") from None
        elif word[0] in "01xXzZ" and word[1:] in codes:
            times, values = changes[codes[word[1:]]]
            times.append(time)
            values.append({"0": 0, "1": 1}.get(word[0], -1))
        else:
            raise MeasurementError(f"{path}: '{word}' is not a value change")
    return {name: (np.array(changes[name][0]), np.array(changes[name][1])) for name in names}
