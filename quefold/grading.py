"""Grading of the interpolation ring: the largest |DNL| at each corner for a range of ratios of the unit
beside each folder output to the two between, from the model bench's fitted parameters (.json) or from the
fine signals of a transistor .dc sweep (the static or transfer bench's table, .txt).

    python3 -m quefold.grading PARAMETERS.json|TABLE.txt [...]
"""

import json
import sys
from dataclasses import replace

import numpy as np

from pathlib import Path

from . import MeasurementError, model, post
from .transitions import linearity, transitions

RATIOS = np.round(np.arange(0.90, 1.501, 0.01), 2)


class Sweep:
    """The fine signals of a transistor .dc sweep, which regrade as the ring weights do."""

    def __init__(self, path):
        self.vd, self.fine = post.fine_table(Path(path))


def dnl_max(source, ratio):
    if isinstance(source, Sweep):
        levels = transitions(source.vd, model.regraded(source.fine, ratio))
    else:
        levels, _ = model.transitions(replace(source, weights=model.regraded(source.weights, ratio)))
    return linearity(levels)["dnl_max_lsb"]


def sweep(parameter_sets, ratios=RATIOS):
    """Rows of (ratio, largest |DNL| of each parameter set), and the ratio whose worst set is lowest."""
    if not parameter_sets:
        raise MeasurementError("grading needs at least one parameter set")
    table = np.array([[dnl_max(p, ratio) for p in parameter_sets] for ratio in ratios])
    best = int(np.argmin(table.max(axis=1)))
    return table, float(ratios[best])


def corner(path):
    """The corner that the model bench wrote beside its parameters, or else the file's name."""
    try:
        return json.loads(Path(path).read_text()).get("corner", path)
    except (OSError, ValueError):
        return path


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        parameter_sets = [Sweep(path) if path.endswith(".txt") else model.load(path) for path in argv[1:]]
        table, best = sweep(parameter_sets)
    except MeasurementError as error:
        print(f"error: grading: {error}", file=sys.stderr)
        return 1
    names = [corner(path) for path in argv[1:]]
    print("| ratio | " + " | ".join(names) + " | worst |")
    print("|---" * (len(argv) + 1) + "|")
    for ratio, row in zip(RATIOS, table):
        print(f"| {ratio:.2f} | " + " | ".join(f"{value:.3f}" for value in row) + f" | {row.max():.3f} |")
    print(f"best_ratio = {best:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
