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


def read_codes(bits, at):
    """Codes from the output bits' value changes ((times, values), bit 0 first) at the given instants.

    A bit that is unknown at an instant, or has no value yet, fails.
    """
    at = np.asarray(at, float)
    code = np.zeros(len(at), dtype=int)
    for weight, (times, values) in enumerate(bits):
        last = np.searchsorted(times, at, side="right") - 1
        if np.any(last < 0):
            raise MeasurementError(f"output bit {weight} has no value at {at[last < 0][0]:.4g} s")
        level = np.asarray(values)[last]
        if np.any(level < 0):
            raise MeasurementError(f"output bit {weight} is unknown at {at[level < 0][0]:.4g} s")
        code += level.astype(int) << weight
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


def ovr_errors(ovr, level):
    """Samples whose over-range flag is wrong more than 1 LSB from either end of full scale: beyond +-33 LSB it
    must read 1, within +-31 LSB it must read 0, and between them either is right."""
    ovr, level = np.asarray(ovr), np.asarray(level, float)
    if ovr.shape != level.shape:
        raise MeasurementError(f"{ovr.size} flags against {level.size} samples")
    beyond = np.abs(level) > HALF_RANGE + LSB
    inside = np.abs(level) <= HALF_RANGE - LSB
    return int(np.sum(beyond & (ovr != 1)) + np.sum(inside & (ovr != 0)))


def returns(level):
    """Returns into range from beyond full scale, as (index of the first sample in range, end), the end being 1
    from above and -1 from below."""
    level = np.asarray(level, float)
    side = np.where(level >= HALF_RANGE, 1, np.where(level <= -HALF_RANGE, -1, 0))
    found = np.nonzero((side[:-1] != 0) & (side[1:] == 0))[0] + 1
    return [(int(index), int(side[index - 1])) for index in found]


def settled(level, recovering=2):
    """In-range samples other than the first `recovering` ones after each return into range."""
    keep = in_range(level)
    for start, _ in returns(level):
        keep[start:start + recovering] = False
    return keep


def recovery(level, output):
    """Worst |code - ideal code| of the first and of the second sample after each return into range, over both
    ends, and the number of returns at each end. An end without a return fails, as does a record that ends
    before the second sample after its last return."""
    level, output = np.asarray(level, float), np.asarray(output, int)
    if level.shape != output.shape or level.ndim != 1:
        raise MeasurementError("the levels and codes differ in shape")
    found = returns(level)
    counts = {end: sum(1 for _, side in found if side == end) for end in (1, -1)}
    missing = [name for end, name in ((1, "above"), (-1, "below")) if not counts[end]]
    if missing:
        raise MeasurementError(f"no return into range from {' or '.join(missing)} full scale")
    if found[-1][0] + 1 >= len(level):
        raise MeasurementError("the record ends before the second sample after its last return")
    error = np.abs(output - quantize(level))
    return {"recovery_first_lsb": int(max(error[index] for index, _ in found)),
            "recovery_second_lsb": int(max(error[index + 1] for index, _ in found)),
            "returns_upper": counts[1], "returns_lower": counts[-1]}


def missing_codes(codes):
    return sorted(set(range(CODES)) - set(int(code) for code in codes))


def latency(level, output, marker):
    """Clocks from a sample to its code: the first sample at or above `marker` volts against the first code at
    or above the marker's own code. Either missing, or a code ahead of its sample, fails."""
    level, output = np.asarray(level, float), np.asarray(output, int)
    stepped = np.nonzero(level >= marker)[0]
    answered = np.nonzero(output >= quantize(marker))[0]
    if not len(stepped) or not len(answered):
        raise MeasurementError("the latency marker step is missing from the input or from the codes")
    clocks = int(answered[0] - stepped[0])
    if clocks < 0:
        raise MeasurementError(f"the codes answer the marker step {-clocks} clocks before the input makes it")
    return clocks


def up_down_transitions(level, output):
    """Transitions of a ramp that rises to its peak and falls back, from aligned samples and codes.

    Returns {k: (rising, falling)} in volts for every k that the codes cross on both halves: the rising place
    lies halfway between the last level below code k and the first at or above it, the falling place likewise
    on the way down. A transition crossed on one half only fails.
    """
    level, output = np.asarray(level, float), np.asarray(output, int)
    if level.shape != output.shape or level.ndim != 1 or len(level) < 3:
        raise MeasurementError("the ramp's levels and codes differ in shape or are too short")
    peak = int(np.argmax(level))
    rising, falling = slice(0, peak + 1), slice(peak, len(level))
    found = {}
    for k in range(int(output[rising].min()) + 1, int(output[rising].max()) + 1):
        up = np.nonzero(output[rising] >= k)[0][0]
        down = np.nonzero(output[falling] < k)[0]
        if not len(down):
            raise MeasurementError(f"code {k} is crossed on the rising half only")
        down = down[0] + peak
        found[k] = ((level[up - 1] + level[up]) / 2, (level[down - 1] + level[down]) / 2)
    if not found:
        raise MeasurementError("the ramp crosses no transition")
    return found
