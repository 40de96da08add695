"""The model fed with one transistor draw's own transitions and crossing delays, on the transistor records' own
samples, beside the transistors' codes.

    python3 -m quefold.model_levels MODEL_FOLDER NOMINAL SEED [SEED ...]

Each of NOMINAL and SEED is a folder of one draw's runs, each run in a subfolder named after its deck:

| subfolder | deck | gives |
|---|---|---|
| levels | benches/diagnosis/levels.sp | the .dc transitions after both amplifier stages (static_amp.txt) |
| delay | benches/model/delay.sp | each transition's crossing delay, rising and falling (delay.txt), optional for a seed |
| sndr | benches/sndr.sp | the near-Nyquist record (sndr.txt, sndr.vcd) |
| sndr_slow | benches/sndr_slow.sp | the slow record, optional |

All runs of one draw must come from the same netlist and seed. The model is model.codes with no comparator offset
and no noise, because the transitions after the amplifiers hold every offset but the latch's, so the seeds' runs
are made with their latches drawn without mismatch. It converts each record's own input at the instants of the
latches' decisions, one clock before the code is read, shifted by one time offset fitted to the nominal
near-Nyquist record. A seed is converted twice: with the nominal draw's delays, as the model's draws are, and
with its own. For t1 and t63 the command also prints how far the fine signal after the amplifiers gets past
its crossing at the delay run's input peaks, dynamic and static, and how far the model's record passes them.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import CODES, LSB, MeasurementError, delay, model, post, transitions
from .spectrum import spectrum

CLOCK_PERIOD = 20e-9
NYQUIST = post.SNDR_RECORD[1] / post.SNDR_RECORD[0] / CLOCK_PERIOD
ENDS = (1, 63)
OFFSETS = np.arange(-1e-9, 1e-9 + 1e-12, 10e-12)
RECORDS = {"nyquist": ("sndr", post.SNDR_RECORD), "slow": ("sndr_slow", post.SLOW_RECORD)}


def amplified_sweep(folder):
    """The levels deck's sweep and its 16 fine signals after the amplifiers."""
    return post.fine_table(Path(folder) / "static_amp.txt", post.AMPLIFIED)


def measured_levels(folder):
    """t_1 .. t_63 (V) after the amplifiers, from one run of the levels deck."""
    return transitions.transitions(*amplified_sweep(folder))


def own_delays(folder, levels, vdd):
    """(rising, falling) delays of t_1 .. t_63 (s) from one run of the delay deck, timed from `levels`."""
    timing = delay.measure(Path(folder) / "delay.txt", levels, vdd)
    return timing["rising"], timing["falling"]


def bench_record(folder, vdd, record):
    """The input as simulated, the latches' decision instants and the codes of the first `samples` clocks."""
    samples, _ = record
    data, at, output = post.converted(Path(folder), "sndr", [], vdd)
    if len(output) < samples:
        raise MeasurementError(f"{folder}: {len(output)} codes, where the record needs {samples}")
    time, vd = data["time"], data["vd"]

    def signal(instants):
        instants = np.asarray(instants, float)
        if instants.min() < time[0] or instants.max() > time[-1]:
            raise MeasurementError(f"{folder}: the model asks for the input outside the simulated time")
        return np.interp(instants, time, vd)

    return signal, at[:samples] - post.SAMPLE_AFTER_EDGE - CLOCK_PERIOD, output[:samples]


def converted(p, levels, delays, signal, instants):
    """The model's codes with `levels` and (rising, falling) `delays`, without offsets or noise."""
    levels = np.asarray(levels, float)
    if levels.shape != (CODES - 1,):
        raise MeasurementError(f"expected {CODES - 1} transitions, got shape {levels.shape}")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("transitions out of order, so a code is missing")
    quiet = model.with_changes(p, delay_rising=delays[0], delay_falling=delays[1],
                               comparator_offset=np.zeros(transitions.FINE_SIGNALS), noise_input=0.0,
                               noise_comparator=0.0)
    # without offsets or noise the slopes scale nothing
    return model.codes(levels, np.ones(CODES - 1), quiet, signal, instants)


def end_margin_lsb(levels, delays, k, amplitude=model.AMPLITUDE, frequency=NYQUIST):
    """How far the model's record passes end transition k at its peaks (LSB). Model.codes passes k only where the
    input lies beyond it at both delays, so at a peak the input reaches amplitude cos(pi f |d_r - d_f|)."""
    gap = abs(delays[0][k - 1] - delays[1][k - 1])
    return float((amplitude * np.cos(np.pi * frequency * gap) - abs(levels[k - 1])) / LSB)


def fitted_offset(p, levels, delays, signal, instants, output, offsets=OFFSETS):
    """The shift of the decision instants (s) at which the model's codes differ from `output` in the fewest
    samples, the smallest shift among equals."""
    misses = [np.count_nonzero(converted(p, levels, delays, signal, instants + offset) != output)
              for offset in offsets]
    fewest = min(misses)
    return float(min((offset for offset, miss in zip(offsets, misses) if miss == fewest), key=abs))


def compare(model_folder, nominal, seeds, vdd):
    p = model.load(Path(model_folder) / "parameters.json")
    nominal = Path(nominal)
    nominal_levels = measured_levels(nominal / "levels")
    nominal_delays = own_delays(nominal / "delay", nominal_levels, vdd)
    signal, instants, output = bench_record(nominal / "sndr", vdd, post.SNDR_RECORD)
    offset = fitted_offset(p, nominal_levels, nominal_delays, signal, instants, output)
    figures = {"offset_ps": offset * 1e12}

    for folder in [nominal, *map(Path, seeds)]:
        vd, amplified = amplified_sweep(folder / "levels")
        levels = transitions.transitions(vd, amplified)
        if folder == nominal:
            mine = nominal_delays
        else:
            mine = own_delays(folder / "delay", levels, vdd) if (folder / "delay").is_dir() else None
        for record, (bench, length) in RECORDS.items():
            if not (folder / bench).is_dir():
                continue
            signal, instants, output = bench_record(folder / bench, vdd, length)
            cycles = length[1]
            name = f"{folder.name}_{record}"
            figures[f"{name}_transistor_sndr_db"] = spectrum(output, cycles)["sndr_db"]
            codes = converted(p, levels, nominal_delays, signal, instants + offset)
            figures[f"{name}_model_sndr_db"] = spectrum(codes, cycles)["sndr_db"]
            figures[f"{name}_model_differing_samples"] = int(np.count_nonzero(codes != output))
            if mine is not None and folder != nominal:
                codes = converted(p, levels, mine, signal, instants + offset)
                figures[f"{name}_model_own_delays_sndr_db"] = spectrum(codes, cycles)["sndr_db"]
                figures[f"{name}_model_own_delays_differing_samples"] = int(np.count_nonzero(codes != output))
        if mine is not None:
            for k in ENDS:
                signal_index = transitions.crossing_of(k)[0]
                dynamic, static = delay.peak_overdrive(folder / "delay" / "delay.txt", vd, amplified[signal_index], k)
                figures[f"{folder.name}_t{k:02d}_peak_static_mv"] = static * 1e3
                figures[f"{folder.name}_t{k:02d}_peak_dynamic_mv"] = dynamic * 1e3
        for k in ENDS:
            figures[f"{folder.name}_t{k:02d}_model_margin_lsb"] = end_margin_lsb(levels, nominal_delays, k)
        if mine is not None and folder != nominal:
            change = np.concatenate([mine[0] - nominal_delays[0], mine[1] - nominal_delays[1]])
            figures[f"{folder.name}_delay_change_rms_ps"] = float(np.sqrt(np.mean(change ** 2)) * 1e12)
    return figures


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise MeasurementError("SIGNOFF_VDD is not set, so the logic levels are unknown")
        figures = compare(argv[1], argv[2], argv[3:], float(os.environ["SIGNOFF_VDD"]))
    except MeasurementError as error:
        print(f"error: model_levels: {error}", file=sys.stderr)
        return 1
    post.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
