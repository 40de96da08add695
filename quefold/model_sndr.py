"""The model's SNDR, SFDR and HD3 on the transistor SNDR bench's own record, beside the transistors', as markdown.

    python3 -m quefold.model_sndr MODEL_FOLDER SNDR_FOLDER COMMAND

MODEL_FOLDER is a run of the model bench (its parameters.json and parameters_drawn.json), SNDR_FOLDER a run of
`sndr` at the same corner, whose post wrote post.log. The model takes the nominal parameters with the crossing
delays, because the sndr bench draws no mismatch and its devices make no noise in transient.
"""

import datetime
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, codes, model, post, spectrum
from .record import commit
from .spice import figures_of

DELAYS = np.arange(0.0, 5e-9, 10e-12)
GRID_STEP = 20e-12
SPECTRUM = ("sndr_db", "sfdr_db", "hd3_dbc")
ERRORS = [f"err_{direction}_b{band}_lsb" for direction in ("rise", "fall") for band in range(post.BANDS)]


def dynamic_parameters(model_folder):
    """The nominal parameters with the crossing delays of the drawn set, and nothing else drawn."""
    nominal = model.load(Path(model_folder) / "parameters.json")
    drawn = model.load(Path(model_folder) / "parameters_drawn.json")
    return model.with_changes(nominal, delay_rising=drawn.delay_rising, delay_falling=drawn.delay_falling)


def model_figures(p, samples, cycles):
    """Spectrum figures of the model's codes for a coherent record of `cycles` in `samples` clocks at the
    record's amplitude, and their error map against the ideal quantizer of the input less one fitted delay,
    as the sndr bench's post takes it."""
    signal, instants = model.sine(samples=samples, cycles=cycles)
    levels, slopes = model.transitions(p)
    output = model.codes(levels, slopes, p, signal, instants)
    found = spectrum.spectrum(output, cycles)
    time = np.arange(instants[0] - DELAYS[-1] - 2 * post.SLOPE_STEP, instants[-1] + 2 * post.SLOPE_STEP, GRID_STEP)
    delay = codes.fitted_error(instants, output, time, signal(time), DELAYS)["delay_ns"] * 1e-9
    at = instants - delay
    rising = signal(at + post.SLOPE_STEP) > signal(at - post.SLOPE_STEP)
    return {name: found[name] for name in SPECTRUM} | post.error_map(output, signal(at), rising)


def transistor_figures(sndr_folder, samples):
    """The figures that the sndr bench's post printed; a missing one, or a record of another length, fails."""
    log = Path(sndr_folder) / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file, so the sndr bench's post did not run")
    found = figures_of(log.read_text())
    missing = [name for name in (*SPECTRUM, "samples", *ERRORS) if name not in found]
    if missing:
        raise MeasurementError(f"{log}: no {', '.join(missing)} among the printed figures")
    if found["samples"] != samples:
        raise MeasurementError(f"{log}: a record of {found['samples']:g} samples, not {samples}")
    return found


def compare(model_folder, sndr_folder):
    """Each figure of the model and of the transistors on the sndr bench's record."""
    samples, cycles = post.SNDR_RECORD
    transistors = transistor_figures(sndr_folder, samples)
    predicted = model_figures(dynamic_parameters(model_folder), samples, cycles)
    return {name: (predicted[name], transistors[name]) for name in predicted}


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows = compare(argv[1], argv[2])
    except MeasurementError as error:
        print(f"error: model_sndr: {error}", file=sys.stderr)
        return 1
    samples, cycles = post.SNDR_RECORD
    day = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    print("# Model against the transistor SNDR record\n")
    print(f"Written by `{argv[3]}` (quefold/model_sndr.py) on {day}, work tree at {commit()}, from the model bench "
          f"in {argv[1]} and the sndr bench in {argv[2]}. The model converts its own coherent record of {cycles} "
          f"cycles in {samples} clocks at -0.03 dBFS, as the sndr bench does, with its nominal parameters and its "
          "crossing delays (no mismatch and no noise, as in the sndr bench). Both error maps are the mean code "
          "error against the ideal quantizer of the input less one delay fitted to each side's own codes, by "
          "eighth of full scale (band 0 the lowest) and by the input's direction.\n")
    print("| figure | model | transistors | model less transistors |\n|---|---|---|---|")
    for name in SPECTRUM:
        mine, theirs = rows[name]
        print(f"| {name} | {mine:.2f} | {theirs:.2f} | {mine - theirs:+.2f} |")
    print("\n## Mean code error by band (LSB)\n")
    print("| band | rising, model | rising, transistors | falling, model | falling, transistors |\n|---|---|---|---|---|")
    for band in range(post.BANDS):
        rise, fall = rows[f"err_rise_b{band}_lsb"], rows[f"err_fall_b{band}_lsb"]
        print(f"| {band} | {rise[0]:+.3f} | {rise[1]:+.3f} | {fall[0]:+.3f} | {fall[1]:+.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
