"""Datasheet plots from the tables of a signoff run.

    python3 -m quefold.plots RUN_FOLDER OUTPUT_FOLDER

RUN_FOLDER holds spec/static/CORNER/, spec/sine/tt/, spec/model/CORNER/ and spec/wakeup/slow_cold/ as signoff leaves
them.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import CODES, LSB, MeasurementError, codes, model, post, spectrum, transitions, waveforms, wakeup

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


def wakeup_plot(run, output, corner="slow_cold"):
    """PD, the bias line, the codes against the delayed input, and READY through a release at one corner."""
    folder = run / "spec" / "wakeup" / corner
    vdd = post.supply(folder)
    found = wakeup.figures(folder, vdd)
    data = waveforms.read_table(folder / "wakeup.txt", ["time", "vd", "clk", "pd", "nb"])
    vcd = waveforms.read_vcd(folder / "wakeup.vcd", [*post.BITS, wakeup.READY])
    edges = post.rising_edges(data["time"], data["clk"], vdd / 2)
    edges = edges[(edges >= post.DELAYS[-1]) & (edges + post.SAMPLE_AFTER_EDGE <= data["time"][-1])]
    at = edges + post.SAMPLE_AFTER_EDGE
    output_codes = codes.read_codes([vcd[bit] for bit in post.BITS], at)
    ready = codes.read_codes([vcd[wakeup.READY]], at)
    level = codes.sample(data["time"], data["vd"], at - found["delay_ns"] * 1e-9)
    release = wakeup.falling_edge(data["time"], data["pd"], vdd / 2)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True,
                                                 gridspec_kw={"height_ratios": [1, 2, 1]})
    time_us = (data["time"] - release) * 1e6
    edge_us = (edges - release) * 1e6
    top.plot(time_us, data["pd"], label="PD")
    top.plot(time_us, data["nb"], label="NB")
    top.set_ylabel("V")
    top.legend(fontsize="small", loc="right")
    middle.plot(edge_us, output_codes, "o", markersize=3, label="DOUT")
    middle.plot(edge_us, codes.quantize(level), "x", markersize=3, label="ideal, delayed input")
    middle.set_ylabel("code")
    middle.legend(fontsize="small", loc="lower left")
    bottom.step(edge_us, ready, where="post", label="READY")
    bottom.set_ylim(-0.2, 1.2)
    bottom.set_ylabel("READY")
    bottom.set_xlabel("time from PD falling (us)")
    for axis in (top, middle, bottom):
        axis.axvline(found["wakeup_us"], color="grey", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    top.set_title(f"wake-up at {corner}: codes within 1 LSB after {found['wakeup_us']:.2f} us, "
                  f"READY at {found['ready_us']:.2f} us", fontsize="medium")
    figure.tight_layout()
    figure.savefig(output / "wakeup.png", dpi=80)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    try:
        linearity_plot(run, output)
        sine_plot(run, output)
        spectrum_plot(run, output)
        wakeup_plot(run, output)
    except MeasurementError as error:
        print(f"error: plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
