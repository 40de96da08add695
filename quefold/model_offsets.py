"""The model on the sndr bench's record with a given set of fine comparator offsets in place of drawn ones.

    python3 -m quefold.model_offsets MODEL_FOLDER OFFSETS

MODEL_FOLDER is a run of the model bench (its parameters.json and parameters_drawn.json), OFFSETS a table of the
16 comparators' offsets measured on transistors: one row a comparator with its index (0 .. 15, the fine signal),
the total offset, the amplifier's share and the latch's share, all in mV at the ring. An offset is the ring
input at which the comparator turns high. The model takes its nominal parameters with the crossing delays, as
quefold.model_sndr does, and no other mismatch and no noise.
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, model, post
from .model_sndr import dynamic_parameters
from .spectrum import spectrum
from .transitions import FINE_SIGNALS

COLUMNS = ("comparator", "total", "amplifier", "latch")
# the shares are printed rounded, so their sum may miss the total by a few rounding steps
SHARE_TOLERANCE_MV = 0.02
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def read_offsets(path):
    """The offsets (mV) of the 16 comparators by index, each as total, amplifier share and latch share.

    Comment lines (#), blank lines, one header line of words and markdown table rules are skipped. Every other
    row must hold four numbers, every comparator must appear exactly once, and each total must be the sum of
    its shares.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = {}
    header_seen = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip().strip("|")
        if not text or set(text) <= set("-|: "):
            continue
        fields = [field for field in re.split(r"[\s,|]+", text) if field]
        if not all(NUMBER.match(field) for field in fields):
            if header_seen or rows or any(NUMBER.match(field) for field in fields):
                raise MeasurementError(f"{path}:{number}: '{line.strip()}' is not a row of numbers")
            header_seen = True
            continue
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, not the {len(COLUMNS)} of "
                                   f"{', '.join(COLUMNS)}")
        values = [float(field) for field in fields]
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        index = values[0]
        if index != round(index) or not 0 <= index < FINE_SIGNALS:
            raise MeasurementError(f"{path}:{number}: comparator {fields[0]} is not one of 0 .. {FINE_SIGNALS - 1}")
        if int(index) in rows:
            raise MeasurementError(f"{path}:{number}: comparator {int(index)} appears twice")
        total, amplifier, latch = values[1:]
        if abs(total - amplifier - latch) > SHARE_TOLERANCE_MV:
            raise MeasurementError(f"{path}:{number}: total {total} mV is not the amplifier's {amplifier} mV plus "
                                   f"the latch's {latch} mV")
        rows[int(index)] = (total, amplifier, latch)
    missing = sorted(set(range(FINE_SIGNALS)) - set(rows))
    if missing:
        raise MeasurementError(f"{path}: no row for comparator{'s' if len(missing) > 1 else ''} "
                               f"{', '.join(map(str, missing))}")
    table = np.array([rows[index] for index in range(FINE_SIGNALS)])
    return {"total": table[:, 0], "amplifier": table[:, 1], "latch": table[:, 2]}


def sndr_with_offsets(p, offsets_mv, record=post.SNDR_RECORD):
    """SNDR (dB) of the model with the comparator offsets (mV at the ring) on a coherent record of
    (samples, cycles), by default the sndr bench's."""
    samples, cycles = record
    given = model.with_changes(p, comparator_offset=np.asarray(offsets_mv, float) * 1e-3)
    signal, instants = model.sine(samples=samples, cycles=cycles)
    levels, slopes = model.transitions(given)
    return spectrum(model.codes(levels, slopes, given, signal, instants), cycles)["sndr_db"]


def run(model_folder, offsets_path):
    p = dynamic_parameters(model_folder)
    offsets = read_offsets(offsets_path)
    return {
        "sndr_db": sndr_with_offsets(p, offsets["total"]),
        "sndr_amplifier_only_db": sndr_with_offsets(p, offsets["amplifier"]),
        "sndr_latch_only_db": sndr_with_offsets(p, offsets["latch"]),
        "sndr_no_offsets_db": sndr_with_offsets(p, np.zeros(FINE_SIGNALS)),
        "offset_rms_mv": float(np.sqrt(np.mean(offsets["total"] ** 2))),
    }


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = run(argv[1], argv[2])
    except MeasurementError as error:
        print(f"error: model_offsets: {error}", file=sys.stderr)
        return 1
    post.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
