"""Linearity of the averaged preamp array from the zero crossings of its 17 outputs.

The dummy crosses at t_0 and preamp i at t_(4i+4). Each crossing is compared with the line through the
crossings t_4 and t_60, in LSB of that line.

    python3 -m quefold.array [FOLDER]
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import LSB, MeasurementError, transitions, waveforms

OUTPUTS = ["dummy", *(f"out{i}" for i in range(16))]
STEPS = [0, *(4 * i + 4 for i in range(16))]
WINDOW_LSB = 8


def crossings(vd, outputs):
    """Rising zero crossings of the 17 outputs (rows of `outputs`), in volts of vd, in ring order.

    Each output must rise through zero exactly once within 8 LSB of its ideal place.
    """
    outputs = np.asarray(outputs, float)
    if outputs.ndim != 2 or outputs.shape[0] != len(OUTPUTS):
        raise MeasurementError(f"expected {len(OUTPUTS)} outputs, got shape {outputs.shape}")
    found = []
    for name, k, signal in zip(OUTPUTS, STEPS, outputs):
        near = [place for place in transitions.crossings(vd, signal, True) if abs(place - transitions.ideal(k)) < WINDOW_LSB * LSB]
        if len(near) != 1:
            raise MeasurementError(f"{name} (t{k:02d}) rises through zero {len(near)} times near its place")
        found.append(near[0])
    return np.array(found)


def errors_lsb(places):
    """Each crossing's distance from the line through t_4 and t_60, in LSB of that line, and that LSB in volts."""
    places = np.asarray(places, float)
    if places.shape != (len(STEPS),):
        raise MeasurementError(f"expected {len(STEPS)} crossings, got {places.shape}")
    first, last = STEPS.index(4), STEPS.index(60)
    step = (places[last] - places[first]) / (STEPS[last] - STEPS[first])
    if step <= 0:
        raise MeasurementError("the crossings t04 and t60 are out of order")
    line = places[first] + step * (np.array(STEPS) - STEPS[first])
    return (places - line) / step, step


def figures(vd, outputs):
    errors, step = errors_lsb(crossings(vd, outputs))
    result = {"inl_max_lsb": float(np.max(np.abs(errors))), "lsb_mv": float(step * 1e3)}
    result |= {f"t{k:02d}_err_lsb": float(error) for k, error in zip(STEPS, errors)}
    return result


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = waveforms.read_table(folder / "array.txt", ["vd", *OUTPUTS])
        result = figures(data["vd"], [data[name] for name in OUTPUTS])
    except MeasurementError as error:
        print(f"error: array: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
