"""Transitions from the zero crossings of the interpolated fine signals, and the static figures taken from them.

Fine signal j (0..15) rises through zero at t_k for k = j + 4 + 32 n and falls at k = j + 20 + 32 n, where
t_k = (k - 32) LSB of the differential input. Transitions t_1 .. t_63 are used; t_0 and t_64 lie outside the range.
"""

import numpy as np

from . import CODES, LSB, MeasurementError

FINE_SIGNALS = 16
WINDOW_LSB = 8


def ideal(k):
    return (np.asarray(k) - CODES // 2) * LSB


def crossing_of(k):
    """The fine signal that makes transition k and whether it rises (True) or falls there."""
    return (k - 4) % FINE_SIGNALS, (k - 4) % (2 * FINE_SIGNALS) < FINE_SIGNALS


def crossings(vd, signal, rising):
    """Zero crossings of one signal in the given direction, linearly interpolated between sweep points."""
    vd, signal = np.asarray(vd, float), np.asarray(signal, float)
    if vd.shape != signal.shape or vd.ndim != 1:
        raise MeasurementError("the sweep and the signal differ in shape")
    if np.any(np.diff(vd) <= 0):
        raise MeasurementError("the sweep does not rise monotonically")
    before, after = signal[:-1], signal[1:]
    found = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    return vd[found] - before[found] * (vd[found + 1] - vd[found]) / (after[found] - before[found])


def transitions(vd, fine):
    """t_1 .. t_63 in volts of vd from the 16 fine signals (rows of `fine`).

    Each transition must come from exactly one crossing of its own signal, in its own direction, within
    8 LSB of its ideal place; a missing or doubled one fails.
    """
    fine = np.asarray(fine, float)
    if fine.ndim != 2 or fine.shape[0] != FINE_SIGNALS:
        raise MeasurementError(f"expected {FINE_SIGNALS} fine signals, got shape {fine.shape}")
    found = {}
    for k in range(1, CODES):
        signal, rising = crossing_of(k)
        near = [place for place in crossings(vd, fine[signal], rising) if abs(place - ideal(k)) < WINDOW_LSB * LSB]
        if len(near) != 1:
            what = "missing" if not near else f"found {len(near)} times"
            raise MeasurementError(f"transition t{k:02d} (fine signal {signal}, {'rising' if rising else 'falling'}) is {what}")
        found[k] = near[0]
    return np.array([found[k] for k in range(1, CODES)])


def slopes(vd, fine, levels):
    """|d fine / d vd| of each transition's own signal at t_1 .. t_63 (V/V), from the sweep's local gradient."""
    vd, fine, levels = np.asarray(vd, float), np.asarray(fine, float), np.asarray(levels, float)
    if fine.ndim != 2 or fine.shape != (FINE_SIGNALS, len(vd)):
        raise MeasurementError(f"expected {FINE_SIGNALS} fine signals over the sweep, got shape {fine.shape}")
    if levels.shape != (CODES - 1,):
        raise MeasurementError(f"expected {CODES - 1} transitions, got {levels.shape}")
    gradients = np.gradient(fine, vd, axis=1)
    return np.array([abs(float(np.interp(level, vd, gradients[crossing_of(k)[0]])))
                     for k, level in zip(range(1, CODES), levels)])


def endpoint_fit(levels):
    """DNL of codes 1 .. 62 and INL of t_1 .. t_63 in LSB, and the mean code width (volts), against the
    endpoint line through t_1 and t_63."""
    levels = np.asarray(levels, float)
    if levels.shape != (CODES - 1,):
        raise MeasurementError(f"expected {CODES - 1} transitions, got {levels.shape}")
    widths = np.diff(levels)
    if np.any(widths <= 0):
        raise MeasurementError("transitions out of order, so a code is missing")
    mean = (levels[-1] - levels[0]) / (CODES - 2)
    return widths / mean - 1, (levels - (levels[0] + mean * np.arange(CODES - 1))) / mean, mean


def linearity(levels):
    """Static figures in LSB from t_1 .. t_63 (volts), against the endpoint line through t_1 and t_63."""
    dnl, inl, mean = endpoint_fit(levels)
    return {
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "inl_rms_lsb": float(np.sqrt(np.mean(inl ** 2))),
        "first_width_err_lsb": float(abs(dnl[0])),
        "last_width_err_lsb": float(abs(dnl[-1])),
        "abs_err_max_lsb": float(np.max(np.abs(np.asarray(levels) - ideal(np.arange(1, CODES)))) / LSB),
        "gain_err_pct": float((mean / LSB - 1) * 100),
    }


def errors_lsb(levels):
    """Each transition's distance from its ideal place, in LSB, as t01_lsb .. t63_lsb."""
    levels = np.asarray(levels, float)
    return {f"t{k:02d}_lsb": float((levels[k - 1] - ideal(k)) / LSB) for k in range(1, CODES)}


def shift_max_lsb(levels, moved):
    """Largest shift of any transition between two sweeps, in LSB."""
    levels, moved = np.asarray(levels, float), np.asarray(moved, float)
    if levels.shape != moved.shape:
        raise MeasurementError("the two sweeps give different numbers of transitions")
    return float(np.max(np.abs(moved - levels)) / LSB)
