"""Figures of the static, transfer, ramp, sine, sndr, hysteresis and overload benches from the tables that their
decks write in $SIGNOFF_DIR.

    python3 -m quefold.post static|transfer|ramp|sine|sndr|sndr_slow|hysteresis|overload [FOLDER]

sndr_slow reads the same tables as sndr, from the slow record of 13 cycles in 256 clocks.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import FULL_SCALE, LSB, MeasurementError, codes, spectrum, transitions, waveforms

FINE = [f"f{j}" for j in range(transitions.FINE_SIGNALS)]
AMPLIFIED = [f"a{j}" for j in range(transitions.FINE_SIGNALS)]
BITS = [f"encoder_d{bit}" for bit in range(6)]
FLAG = "encoder_ovr"
SAMPLE_AFTER_EDGE = 5e-9
DELAYS = np.arange(15e-9, 35e-9, 10e-12)
FILL_CLOCKS = 4
SINE_RECORD = (100, 49)
SNDR_RECORD = (256, 127)
SLOW_RECORD = (256, 13)
BANDS = 8
SLOPE_STEP = 1e-9
HYSTERESIS_MARKER = 2 * LSB


def supply(folder):
    """VDD of a deck bench's run, from the .param line of the deck that signoff wrote into its folder."""
    deck = Path(folder) / "run.sp"
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", deck.read_text()) if deck.is_file() else []
    if len({float(value) for value in found}) != 1:
        raise MeasurementError(f"{deck}: no single vdd parameter")
    return float(found[0])


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def fine_table(path, names=FINE):
    """The sweep and the 16 fine signals of a table that the static bench writes."""
    data = waveforms.read_table(path, ["vd", *names])
    return data["vd"], np.array([data[name] for name in names])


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
    amplified = transitions.transitions(*fine_table(folder / "static_amp.txt", AMPLIFIED))
    figures |= {f"amp_{name}": value for name, value in transitions.linearity(amplified).items()}
    figures |= {f"amp_{name}": value for name, value in transitions.errors_lsb(amplified).items()}
    return figures


def transfer(folder):
    vd, fine = fine_table(folder / "transfer.txt")
    levels = transitions.transitions(vd, fine)
    slopes = transitions.slopes(vd, fine, levels)
    figures = transitions.linearity(levels)
    figures["slope_min_vv"] = float(np.min(slopes))
    figures["slope_max_vv"] = float(np.max(slopes))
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


def over_range_flag(folder, table, at):
    return codes.read_codes([waveforms.read_vcd(folder / f"{table}.vcd", [FLAG])[FLAG]], at)


def ramp(folder, vdd):
    data, at, output = converted(folder, "ramp", [], vdd)
    figures = codes.fitted_error(at, output, data["time"], data["vd"], DELAYS, select=codes.in_range)
    level = codes.sample(data["time"], data["vd"], at - figures["delay_ns"] * 1e-9)
    figures["over_range_errors"] = codes.over_range_errors(output, level)
    figures["ovr_errors"] = codes.ovr_errors(over_range_flag(folder, "ramp", at), level)
    figures["missing_codes"] = len(codes.missing_codes(output))
    figures["samples"] = len(at)
    return figures


def overload(folder, vdd):
    """Codes and flag through a 150% sine. The delay is fitted without the first two samples after each return
    into range, so that a slow recovery cannot pass for latency."""
    data, at, output = converted(folder, "overload", [], vdd)
    fit = codes.fitted_error(at, output, data["time"], data["vd"], DELAYS, select=codes.settled)
    level = codes.sample(data["time"], data["vd"], at - fit["delay_ns"] * 1e-9)
    inside = codes.in_range(level)
    figures = {"delay_ns": fit["delay_ns"]}
    figures["max_code_err_lsb"] = int(np.max(np.abs(output[inside] - codes.quantize(level[inside]))))
    figures["over_range_errors"] = codes.over_range_errors(output, level)
    figures["ovr_errors"] = codes.ovr_errors(over_range_flag(folder, "overload", at), level)
    figures |= codes.recovery(level, output)
    figures["samples"] = len(at)
    return figures


def hysteresis(folder, vdd):
    """Transitions of the up-and-down ramp in LSB, each rising place less its falling one."""
    data, at, output = converted(folder, "hysteresis", [], vdd)
    level = codes.sample(data["time"], data["vd"], at - SAMPLE_AFTER_EDGE)
    clocks = codes.latency(level, output, HYSTERESIS_MARKER)
    level, output = level[:len(level) - clocks], output[clocks:]
    start = int(np.argmax(level >= HYSTERESIS_MARKER))
    found = codes.up_down_transitions(level[start:], output[start:])
    figures = {f"t{k:02d}_rise_lsb": float(up / LSB - (k - 32)) for k, (up, _) in found.items()}
    figures |= {f"t{k:02d}_fall_lsb": float(down / LSB - (k - 32)) for k, (_, down) in found.items()}
    gaps = [(up - down) / LSB for up, down in found.values()]
    figures["hysteresis_max_lsb"] = float(np.max(np.abs(gaps)))
    figures["transitions"] = len(found)
    figures["latency_clocks"] = clocks
    return figures


def record(data, at, output, delay, samples, cycles):
    """The first `samples` codes and their instants, once the input is found coherent with them."""
    if len(output) < samples:
        raise MeasurementError(f"{len(output)} codes after the fill clocks, where the record needs {samples}")
    at, output = at[:samples], output[:samples]
    edges = at - SAMPLE_AFTER_EDGE
    measured = spectrum.record_cycles(data["time"], data["vd"], edges, at[0] - delay, samples)
    spectrum.check_coherent(measured, cycles)
    return at, output


def spectrum_figures(output, cycles, prefix=""):
    found = spectrum.spectrum(output, cycles)
    return {f"{prefix}{name}": found[name] for name in ("sndr_db", "sfdr_db", "hd3_dbc")}


def error_map(output, level, rising):
    """Mean code error against the ideal quantizer by level band (band 0 the lowest eighth of full scale)
    and by the input's direction. An empty band fails, because the record's input then does not cover full
    scale."""
    error = np.asarray(output) - codes.quantize(level)
    band = np.clip(np.floor((level + FULL_SCALE / 2) / (FULL_SCALE / BANDS)), 0, BANDS - 1).astype(int)
    figures = {}
    for direction, chosen in (("rise", rising), ("fall", ~rising)):
        for number in range(BANDS):
            inside = chosen & (band == number)
            if not np.any(inside):
                raise MeasurementError(f"no sample in band {number} while the input is {direction}ing")
            figures[f"err_{direction}_b{number}_lsb"] = float(np.mean(error[inside]))
    return figures


def power(data, at, vdd):
    """VDD times the supply and ladder currents, averaged from the first judged edge to the last."""
    start, stop = at[0] - SAMPLE_AFTER_EDGE, at[-1] - SAMPLE_AFTER_EDGE
    current = waveforms.average(data["time"], -data["ivdd"], start, stop)
    ladder = waveforms.average(data["time"], -data["iref"], start, stop)
    return {"power_mw": vdd * (current + ladder) * 1e3, "ladder_ua": ladder * 1e6}


def sndr(folder, vdd, record_length=SNDR_RECORD):
    samples, cycles = record_length
    data, at, output = converted(folder, "sndr", ["ivdd", "iref"], vdd)
    delay = codes.fitted_error(at[:samples], output[:samples], data["time"], data["vd"], DELAYS)["delay_ns"] * 1e-9
    at, output = record(data, at, output, delay, samples, cycles)
    instants = at - delay
    level = codes.sample(data["time"], data["vd"], instants)
    after = codes.sample(data["time"], data["vd"], instants + SLOPE_STEP)
    before = codes.sample(data["time"], data["vd"], instants - SLOPE_STEP)
    figures = spectrum_figures(output, cycles)
    figures["samples"] = len(output)
    figures["delay_ns"] = delay * 1e9
    figures |= power(data, at, vdd)
    return figures | error_map(output, level, after > before)


def sine(folder, vdd):
    data, at, output = converted(folder, "sine", ["ivdd", "iref"], vdd)
    figures = codes.fitted_error(at, output, data["time"], data["vd"], DELAYS)
    samples, cycles = SINE_RECORD
    delay = figures["delay_ns"] * 1e-9
    kept, record_codes = record(data, at, output, delay, samples, cycles)
    ideal = codes.quantize(codes.sample(data["time"], data["vd"], kept - delay))
    figures |= spectrum_figures(record_codes, cycles) | spectrum_figures(ideal, cycles, "ideal_")
    figures |= power(data, at, vdd)
    figures["samples"] = len(at)
    return figures


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("static", "transfer", "ramp", "sine", "sndr", "sndr_slow", "hysteresis",
                                                  "overload"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "static":
            figures = static(folder)
        elif argv[1] == "transfer":
            figures = transfer(folder)
        else:
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasurementError("SIGNOFF_VDD is not set, so the logic levels are unknown")
            bench = {"ramp": ramp, "sine": sine, "sndr": sndr, "hysteresis": hysteresis, "overload": overload,
                     "sndr_slow": lambda folder, vdd: sndr(folder, vdd, SLOW_RECORD)}[argv[1]]
            figures = bench(folder, float(os.environ["SIGNOFF_VDD"]))
    except MeasurementError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
