"""Figures of the static, ramp and sine benches from the tables that their decks write in $SIGNOFF_DIR.

    python3 -m quefold.post static|ramp|sine [FOLDER]
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, codes, transitions, waveforms

FINE = [f"f{j}" for j in range(transitions.FINE_SIGNALS)]
BITS = [f"dout{bit}" for bit in range(6)]
SAMPLE_AFTER_EDGE = 5e-9
DELAYS = np.arange(15e-9, 35e-9, 10e-12)
FILL_CLOCKS = 4
LOGIC_HIGH = 1.0


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def static(folder):
    levels = {}
    for table in ("static", "static_cm"):
        data = waveforms.read_table(folder / f"{table}.txt", ["vd", *FINE])
        levels[table] = transitions.transitions(data["vd"], np.array([data[name] for name in FINE]))
    figures = transitions.linearity(levels["static"])
    figures["cm_shift_lsb"] = transitions.shift_max_lsb(levels["static"], levels["static_cm"])
    figures |= transitions.errors_lsb(levels["static"])
    return figures


def rising_edges(time, clock, threshold):
    above = np.asarray(clock) > threshold
    found = np.nonzero(~above[:-1] & above[1:])[0]
    if len(found) < FILL_CLOCKS + 2:
        raise MeasurementError(f"the clock has {len(found)} rising edges")
    return np.array([np.interp(threshold, clock[i:i + 2], time[i:i + 2]) for i in found])


def converted(folder, table, extra=()):
    data = waveforms.read_table(folder / f"{table}.txt", ["time", "vd", "clk", *BITS, *extra])
    edges = rising_edges(data["time"], data["clk"], data["clk"].max() / 2)[FILL_CLOCKS:]
    at = edges + SAMPLE_AFTER_EDGE
    at = at[at <= data["time"][-1]]
    output = codes.read_codes(data["time"], [data[bit] for bit in BITS], at, LOGIC_HIGH)
    return data, at, output


def ramp(folder):
    data, at, output = converted(folder, "ramp")
    figures = codes.fitted_error(at, output, data["time"], data["vd"], DELAYS, select=codes.in_range)
    level = codes.sample(data["time"], data["vd"], at - figures["delay_ns"] * 1e-9)
    figures["over_range_errors"] = codes.over_range_errors(output, level)
    figures["missing_codes"] = len(codes.missing_codes(output))
    figures["samples"] = len(at)
    return figures


def sine(folder, vdd):
    data, at, output = converted(folder, "sine", ["ivdd", "iref"])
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
        if argv[1] == "sine":
            figures = sine(folder, float(os.environ["SIGNOFF_VDD"]))
        else:
            figures = static(folder) if argv[1] == "static" else ramp(folder)
    except (MeasurementError, KeyError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
