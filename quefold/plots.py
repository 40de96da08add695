"""Datasheet plots from the tables of a signoff run.

    python3 -m quefold.plots RUN_FOLDER OUTPUT_FOLDER

RUN_FOLDER holds spec/static/CORNER/ and spec/sine/tt/ as signoff leaves them.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import CODES, LSB, codes, post, transitions, waveforms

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


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    linearity_plot(run, output)
    sine_plot(run, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
