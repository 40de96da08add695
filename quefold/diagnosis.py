"""Transition shifts of one mismatch draw, block by block, from .dc transfer sweeps of the analog chain and the
fine comparators' offsets measured in the converter.

    python3 -m quefold.diagnosis REFERENCE FOLDER [OFFSETS]

REFERENCE and FOLDER hold the transfer.txt of two runs of the transfer bench (for example without mismatch and
with one block's draw). OFFSETS is a table of the 16 fine comparators' offsets at the ring (comparator, total,
amplifier and latch share, in mV).
"""

import sys
from pathlib import Path

import numpy as np

from . import LSB, MeasurementError, model_offsets, transitions
from .post import fine_table, show


def shifts_lsb(reference, moved):
    """Each transition's move from the reference sweep, in LSB."""
    reference, moved = np.asarray(reference, float), np.asarray(moved, float)
    if reference.shape != moved.shape:
        raise MeasurementError("the two sweeps give different numbers of transitions")
    return (moved - reference) / LSB


def comparator_shifts_lsb(vd, fine, levels, offsets):
    """The move of each transition (LSB of the input) that the fine comparators' offsets at the ring make.

    A comparator decides where its own fine signal crosses its offset instead of zero, so transition k moves
    by the offset over the signed slope of its signal there: later on a rising crossing, earlier on a falling one.
    """
    offsets = np.asarray(offsets, float)
    if offsets.shape != (transitions.FINE_SIGNALS,):
        raise MeasurementError(f"expected {transitions.FINE_SIGNALS} comparator offsets, got shape {offsets.shape}")
    vd, fine, levels = np.asarray(vd, float), np.asarray(fine, float), np.asarray(levels, float)
    gradients = np.gradient(fine, vd, axis=1)
    moves = []
    for k, level in zip(range(1, len(levels) + 1), levels):
        signal = transitions.crossing_of(k)[0]
        slope = float(np.interp(level, vd, gradients[signal]))
        if slope == 0:
            raise MeasurementError(f"fine signal {signal} is flat at transition t{k:02d}")
        moves.append(offsets[signal] / slope)
    return np.array(moves) / LSB


def read_offsets(path):
    """The offsets table in volts, one row a comparator from 0 (total, amplifier and latch share), as
    quefold.model_offsets reads and checks it."""
    found = model_offsets.read_offsets(path)
    return np.column_stack([found[name] for name in ("total", "amplifier", "latch")]) * 1e-3


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def figures(reference, folder, offsets=None):
    levels = transitions.transitions(*fine_table(Path(reference) / "transfer.txt"))
    vd, fine = fine_table(Path(folder) / "transfer.txt")
    moved = transitions.transitions(vd, fine)
    block = shifts_lsb(levels, moved)
    found = {"shift_rms_lsb": rms(block), "shift_max_lsb": float(np.max(np.abs(block)))}
    if offsets is not None:
        table = read_offsets(offsets)
        comparators = comparator_shifts_lsb(vd, fine, moved, table[:, 0])
        found |= {"comparator_shift_rms_lsb": rms(comparators),
                  "comparator_shift_max_lsb": float(np.max(np.abs(comparators))),
                  "amplifier_shift_rms_lsb": rms(comparator_shifts_lsb(vd, fine, moved, table[:, 1])),
                  "latch_shift_rms_lsb": rms(comparator_shifts_lsb(vd, fine, moved, table[:, 2])),
                  "total_shift_rms_lsb": rms(block + comparators)}
    return found


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        show(figures(*argv[1:]))
    except (MeasurementError, OSError) as error:
        print(f"error: diagnosis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
