"""The model's codes for the near-Nyquist sine bench's own samples, against the transistors' codes, as markdown.

    python3 -m quefold.model_sine MODEL_FOLDER SINE_FOLDER COMMAND

MODEL_FOLDER is a run of the model bench (its parameters.json and parameters_drawn.json), SINE_FOLDER a run of
`sine` at the same corner. The model takes the nominal parameters with the crossing delays, because the sine
bench draws no mismatch and its devices make no noise in transient.
"""

import datetime
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, codes, model, post
from .record import commit

REFERENCES = np.arange(0.0, 5e-9, 10e-12)


def compare(model_folder, sine_folder, vdd, delay_ns=None):
    """The model's codes and the transistors' at the sine bench's sampling instants less one delay, by default
    the delay fitted to the transistors' codes."""
    nominal = model.load(Path(model_folder) / "parameters.json")
    drawn = model.load(Path(model_folder) / "parameters_drawn.json")
    p = model.with_changes(nominal, delay_rising=drawn.delay_rising, delay_falling=drawn.delay_falling)
    data, at, output = post.converted(Path(sine_folder), "sine", ["ivdd", "iref"], vdd)
    delays = post.DELAYS if delay_ns is None else [delay_ns * 1e-9]
    figures = codes.fitted_error(at, output, data["time"], data["vd"], delays)
    # the model does not know the encoder's latency, so its own reference delay is fitted to the transistors'
    # codes as theirs is to the ideal quantizer's, the fewest differing codes winning, then the smallest rms
    levels, slopes = model.transitions(p)
    signal = lambda time: np.interp(time, data["time"], data["vd"])
    best = None
    for reference in REFERENCES:
        instants = at - figures["delay_ns"] * 1e-9 + reference
        trial = model.codes(levels, slopes, p, signal, instants)
        score = (int(np.count_nonzero(trial != output)), float(np.sqrt(np.mean((trial - output) ** 2.0))))
        if best is None or score < best[0]:
            best = (score, reference, trial)
    _, front, predicted = best
    x = codes.sample(data["time"], data["vd"], at - figures["delay_ns"] * 1e-9)
    difference = predicted - output
    return {
        "samples": len(output),
        "delay_ns": figures["delay_ns"],
        "model_reference_ns": front * 1e9,
        "transistor_max_code_err_lsb": figures["max_code_err_lsb"],
        "differing": int(np.count_nonzero(difference)),
        "largest_difference": int(np.max(np.abs(difference))),
        "rms_difference_lsb": float(np.sqrt(np.mean(difference ** 2.0))),
        "model_max_err_lsb": int(np.max(np.abs(predicted - codes.quantize(x)))),
    }, output, predicted


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures, output, predicted = compare(argv[1], argv[2], post.supply(argv[2]))
    except MeasurementError as error:
        print(f"error: model_sine: {error}", file=sys.stderr)
        return 1
    day = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    print("# Model against the near-Nyquist sine\n")
    print(f"Written by `{argv[3]}` (quefold/model_sine.py) on {day}, work tree at {commit()}, from the model bench "
          f"in {argv[1]} and the sine bench in {argv[2]}. The model takes the same 100 sampling instants, less the "
          "delay fitted to the transistors' codes and plus its own front-end delay fitted to the same codes "
          "(model_reference_ns), with its nominal parameters and its crossing delays (no "
          "mismatch and no noise, as in the sine bench).\n")
    print("| figure | value |\n|---|---|")
    for name, value in figures.items():
        print(f"| {name} | {value:.4g} |" if isinstance(value, float) else f"| {name} | {value} |")
    print("\n## Samples that differ\n")
    print("| sample | transistors | model |\n|---|---|---|")
    for index in np.nonzero(predicted != output)[0]:
        print(f"| {index} | {output[index]} | {predicted[index]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
