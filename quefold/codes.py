"""Output codes against an ideal quantizer of the input delayed by one fitted time."""

import numpy as np

from . import CODES, LSB, MeasurementError

HALF_RANGE = CODES // 2 * LSB


def quantize(vd):
    """The ideal 6-bit code of a differential input: code n spans (n - 32) LSB .. (n - 31) LSB, clamped."""
    return np.clip(np.floor(np.asarray(vd, float) / LSB) + CODES // 2, 0, CODES - 1).astype(int)


def sample(time, value, at):
    """Values of a waveform at the given instants, linearly interpolated; every instant must lie inside it."""
    time, at = np.asarray(time, float), np.asarray(at, float)
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasurementError(f"sampling instants {at.min():.4g} .. {at.max():.4g} s lie outside the waveform")
    return np.interp(at, time, np.asarray(value, float))


def read_codes(time, bits, at, vdd):
    """Codes from the output bits (analog levels, bit 0 first) sampled at the given instants.

    A bit between 20% and 80% of the supply is undecided, and fails.
    """
    code = np.zeros(len(at), dtype=int)
    for weight, bit in enumerate(bits):
        level = sample(time, bit, at) / vdd
        if np.any((level > 0.2) & (level < 0.8)):
            raise MeasurementError(f"output bit {weight} is undecided at a sampling instant")
        code += (level >= 0.5).astype(int) << weight
    return code


def fitted_error(at, codes, time, vd, delays, select=None):
    """The one delay that minimises the largest |code - ideal code of vd(at - delay)|, and that error.

    `select`, if given, takes the delayed input and returns the samples to judge (for example the in-range
    ones). Among equal largest errors the smaller rms error wins, then the shorter delay.
    """
    codes = np.asarray(codes, int)
    best = None
    for delay in delays:
        level = sample(time, vd, np.asarray(at) - delay)
        keep = np.ones(len(codes), bool) if select is None else select(level)
        if not np.any(keep):
            continue
        error = codes[keep] - quantize(level[keep])
        score = (int(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2.0))))
        if best is None or score < best[0]:
            best = (score, float(delay))
    if best is None:
        raise MeasurementError("no delay leaves a sample to judge")
    return {"max_code_err_lsb": best[0][0], "rms_code_err_lsb": best[0][1], "delay_ns": best[1] * 1e9}


def in_range(level):
    return np.abs(level) < HALF_RANGE


def over_range_errors(codes, level):
    """Samples beyond full scale that do not read 63 (above) or 0 (below)."""
    codes, level = np.asarray(codes), np.asarray(level)
    return int(np.sum((level >= HALF_RANGE) & (codes != CODES - 1)) + np.sum((level < -HALF_RANGE) & (codes != 0)))


def missing_codes(codes):
    return sorted(set(range(CODES)) - set(int(code) for code in codes))
