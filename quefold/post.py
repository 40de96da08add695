"""Figures of the static, ramp and sine benches from the tables that their decks write in $SIGNOFF_DIR.

    python3 -m quefold.post static|ramp|sine [FOLDER]
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, codes, transitions, waveforms

FINE = [f"f{j}" for j in range(transitions.FINE_SIGNALS)]
BITS = [f"encoder_d{bit}" for bit in range(6)]
SAMPLE_AFTER_EDGE = 5e-9
DELAYS = np.arange(15e-9, 35e-9, 10e-12)
FILL_CLOCKS = 4


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def fine_table(path):
    """The sweep and the 16 fine signals of a table that the static bench writes."""
    data = waveforms.read_table(path, ["vd", *FINE])
    return data["vd"], np.array([data[name] for name in FINE])


def static(folder):
    vd, fine = fine_table(folder / "static.txt")
    levels = transitions.transitions(vd, fine)
    slopes = transitions.slopes(vd, fine, levels)
    moved = transitions.transitions(*fine_table(folder / "static_cm.txt"))
    figures = transitions.linearity(levels)
    figures["slope_min_vv"] = float(np.min(slopes))
    figures["slope_max_vv"] = float(np.max(slopes))
    figures["cm_shift_lsb"] = transitions.shift_max_lsb(levels, moved)
    figures |= transitions.errors_lsb(levels)
    return figures


def rising_edges(time, clock, threshold):
    above = np.asarray(clock) > threshold
    found = np.nonzero(~above[:-1] & above[1:])[0]
    if len(found) < FILL_CLOCKS + 2:
        raise MeasurementError(f"the clock has {len(found)} rising edges")
    return np.array([np.interp(threshold, clock[i:i + 2], time[i:i + 2]) for i in found])


def converted(folder, table, extra, vdd):
    data = waveforms.read_table(folder / f"{table}.txt", ["time", "vd", "clk", *extra])
    bits = waveforms.read_vcd(folder / f"{table}.vcd", BITS)
    edges = rising_edges(data["time"], data["clk"], vdd / 2)[FILL_CLOCKS:]
    at = edges + SAMPLE_AFTER_EDGE
    at = at[at <= data["time"][-1]]
    output = codes.read_codes([bits[bit] for bit in BITS], at)
    return data, at, output


def ramp(folder, vdd):
    data, at, output = converted(folder, "ramp", [], vdd)
    figures = codes.fitted_error(at, output, data["time"], data["vd"], DELAYS, select=codes.in_range)
    level = codes.sample(data["time"], data["vd"], at - figures["delay_ns"] * 1e-9)
    figures["over_range_errors"] = codes.over_range_errors(output, level)
    figures["missing_codes"] = len(codes.missing_codes(output))
    figures["samples"] = len(at)
    return figures


def sine(folder, vdd):
    data, at, output = converted(folder, "sine", ["ivdd", "iref"], vdd)
    figures = codes.fitted_error(at, output, data["time"], data["vd"], DELAYS)
    start, stop = at[0] - SAMPLE_AFTER_EDGE, at[-1] - SAMPLE_AFTER_EDGE
    current = waveforms.average(data["time"], -data["ivdd"], start, stop)
    ladder = waveforms.average(data["time"], -data["iref"], start, stop)
    figures["power_mw"] = vdd * (current + ladder) * 1e3
    figures["ladder_ua"] = ladder * 1e6
    figures["samples"] = len(at)
    return figures


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("static", "ramp", "sine"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "static":
            figures = static(folder)
        else:
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasurementError("SIGNOFF_VDD is not set, so the logic levels are unknown")
            figures = (sine if argv[1] == "sine" else ramp)(folder, float(os.environ["SIGNOFF_VDD"]))
    except MeasurementError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
