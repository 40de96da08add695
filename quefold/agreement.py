"""Ramp codes against the codes that the same corner's .dc transitions predict.

    python3 -m quefold.agreement STATIC_FOLDER RAMP_FOLDER
"""

import sys
from pathlib import Path

import numpy as np

from . import CODES, LSB, MeasurementError, codes, post, transitions


def quantize(vd, levels):
    """Codes of vd against measured transitions t_1 .. t_63 (volts): the number of them at or below vd."""
    levels = np.asarray(levels, float)
    if levels.shape != (CODES - 1,) or np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"expected {CODES - 1} rising transitions, got shape {levels.shape}")
    return np.searchsorted(levels, np.asarray(vd, float), side="right")


def shifts_lsb(output, predicted, step_lsb):
    """Each transition's place in the ramp less its .dc place, in LSB, from the count of samples at or above it.

    On a rising ramp a transition that sits higher is reached later, so fewer outputs reach its code.
    """
    output, predicted = np.asarray(output), np.asarray(predicted)
    k = np.arange(1, CODES)
    reached = (output[None, :] >= k[:, None]).sum(axis=1)
    expected = (predicted[None, :] >= k[:, None]).sum(axis=1)
    return (expected - reached) * step_lsb


def compare(at, output, time, vd, levels, delays):
    """Fit one delay of the input against the measured transitions and give the disagreement.

    The delay is the one at which the in-range codes average to the predicted ones, so a shift common to
    every transition goes into the delay and the split between rising and falling crossings is kept.
    Among equal averages the smaller largest |output - predicted| wins, then the rms, then the shorter
    delay. The input must rise over the judged samples.
    """
    output = np.asarray(output, int)
    best = None
    for delay in delays:
        level = codes.sample(time, vd, np.asarray(at) - delay)
        keep = codes.in_range(level)
        if np.count_nonzero(keep) < 2:
            continue
        error = output[keep] - quantize(level[keep], levels)
        score = (abs(float(np.mean(error))), int(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2.0))))
        if best is None or score < best[0]:
            best = (score, float(delay), keep, level)
    if best is None:
        raise MeasurementError("no delay leaves two samples in range")
    (_, largest, rms), delay, keep, level = best

    step = np.diff(level[keep])
    if np.any(step <= 0):
        raise MeasurementError("the input does not rise over the judged samples")
    shifts = shifts_lsb(output[keep], quantize(level[keep], levels), float(np.mean(step)) / LSB)
    rising = np.array([transitions.crossing_of(k)[1] for k in range(1, CODES)])
    return {
        "max_code_diff_lsb": largest,
        "rms_code_diff_lsb": rms,
        "samples_off": int(np.count_nonzero(output[keep] != quantize(level[keep], levels))),
        "samples": int(np.count_nonzero(keep)),
        "delay_ns": delay * 1e9,
        "rising_shift_lsb": float(np.mean(shifts[rising])),
        "falling_shift_lsb": float(np.mean(shifts[~rising])),
    }


def measured_levels(folder):
    return transitions.transitions(*post.fine_table(Path(folder) / "static.txt"))


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        levels = measured_levels(argv[1])
        data, at, output = post.converted(Path(argv[2]), "ramp", [], post.supply(argv[2]))
        figures = compare(at, output, data["time"], data["vd"], levels, post.DELAYS)
    except MeasurementError as error:
        print(f"error: agreement: {error}", file=sys.stderr)
        return 1
    post.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
