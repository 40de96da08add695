"""Fine signals and converter outputs with known answers, for the measurement tests."""

import numpy as np

from quefold import LSB
from quefold import transitions

EDGE = 0.4


def fine_signals(vd, shifts=None):
    """16 piecewise-linear fine signals whose crossings lie at the ideal transitions plus `shifts` (k: LSB)."""
    shifts = shifts or {}
    rows = []
    for signal in range(transitions.FINE_SIGNALS):
        places, slopes = [], []
        for k in range(-40, 105):
            if transitions.crossing_of(k)[0] == signal:
                places.append(transitions.ideal(k) + shifts.get(k, 0.0) * LSB)
                slopes.append(1.0 if transitions.crossing_of(k)[1] else -1.0)
        points, values = [], []
        for place, slope in zip(places, slopes):
            points += [place - EDGE * LSB, place, place + EDGE * LSB]
            values += [-slope * EDGE, 0.0, slope * EDGE]
        rows.append(np.interp(vd, points, values))
    return np.array(rows)


def sweep(step=1e-3):
    return np.arange(-0.6, 0.6 + step / 2, step)
