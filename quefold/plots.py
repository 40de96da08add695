"""Datasheet plots from the tables of a signoff run.

    python3 -m quefold.plots RUN_FOLDER OUTPUT_FOLDER

RUN_FOLDER holds spec/static/CORNER/, spec/sine/tt/ and spec/model/CORNER/ as signoff leaves them.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import CODES, LSB, MeasurementError, codes, model, post, spectrum, transitions

CORNERS = ("tt", "slow_cold", "fast_hot")


def static_levels(run, corner):
    return transitions.transitions(*post.fine_table(run / "spec" / "static" / corner / "static.txt"))


def linearity_plot(run, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        dnl, inl, _ = transitions.endpoint_fit(static_levels(run, corner))
        upper.plot(np.arange(1, CODES - 1), dnl, marker=".", label=corner)
        lower.plot(np.arange(1, CODES), inl, marker=".", label=corner)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code, transition")
    upper.legend(fontsize="small")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "linearity.png", dpi=80)


def sine_plot(run, output):
    folder = run / "spec" / "sine" / "tt"
    data, at, output_codes = post.converted(folder, "sine", ["ivdd", "iref"], 1.8)
    fit = codes.fitted_error(at, output_codes, data["time"], data["vd"], post.DELAYS)
    level = codes.sample(data["time"], data["vd"], at - fit["delay_ns"] * 1e-9)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(np.arange(len(at)), output_codes, "o", markersize=4, label="DOUT")
    upper.plot(np.arange(len(at)), level / LSB + CODES // 2 - 0.5, "x", markersize=4, label="input, delayed (LSB)")
    upper.set_ylabel("code")
    upper.legend(fontsize="small")
    lower.plot(np.arange(len(at)), output_codes - codes.quantize(level), "o", markersize=3)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("sample")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "sine_tt.png", dpi=80)


def spectrum_plot(run, output):
    """The model's record at the corner with the lowest SNDR."""
    records = {}
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "codes.txt"
        if not path.is_file():
            raise MeasurementError(f"{path}: no model record")
        records[corner] = np.loadtxt(path)
    figures = {corner: spectrum.spectrum(record, model.CYCLES) for corner, record in records.items()}
    worst = min(figures, key=lambda corner: figures[corner]["sndr_db"])
    power = figures[worst]["power"]
    relative = 10 * np.log10(np.maximum(power, 1e-30) / power[model.CYCLES])
    frequency = np.arange(len(power)) / model.SAMPLES * model.RATE / 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(frequency[1:], relative[1:], linewidth=0.8)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power relative to the signal (dBc)")
    axis.set_title(f"model at {worst}: SNDR {figures[worst]['sndr_db']:.1f} dB, SFDR {figures[worst]['sfdr_db']:.1f} dB",
                   fontsize="medium")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "model_spectrum.png", dpi=80)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    try:
        linearity_plot(run, output)
        sine_plot(run, output)
        spectrum_plot(run, output)
    except MeasurementError as error:
        print(f"error: plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
