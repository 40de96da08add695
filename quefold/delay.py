"""Crossing delay of each transition and the converter's power, from the table of benches/model/delay.sp."""

import numpy as np

from . import CODES, MeasurementError, transitions, waveforms

FINE = [f"f{j}" for j in range(transitions.FINE_SIGNALS)]
SETTLE = 25e-9
CLOCK_PERIOD = 20e-9
WINDOW = 5e-9


def passages(time, vin, level, start, stop):
    """Times at which the input rises and falls through `level`, within [start, stop]."""
    found = []
    for rising in (True, False):
        times = transitions.crossings(time, vin - level, rising)
        found.append(times[(times >= start) & (times <= stop)])
    return found


def crossing_delays(time, vin, fine, levels, settle=SETTLE, window=WINDOW):
    """Mean delay of t_1 .. t_63 (s) over every passage after `settle`, with the rising-input and
    falling-input means apart.

    Each passage takes the first crossing of its transition's own fine signal, in the direction that the
    passage gives it, within `window` after the passage. Passages closer than `window` to the end are left out.
    """
    time, vin, fine, levels = (np.asarray(value, float) for value in (time, vin, fine, levels))
    if fine.shape != (transitions.FINE_SIGNALS, len(time)) or vin.shape != time.shape:
        raise MeasurementError(f"expected the input and {transitions.FINE_SIGNALS} fine signals over "
                               f"{len(time)} points, got {vin.shape} and {fine.shape}")
    if levels.shape != (CODES - 1,):
        raise MeasurementError(f"expected {CODES - 1} transition levels, got {levels.shape}")

    means = {True: [], False: []}
    for k, level in zip(range(1, CODES), levels):
        signal, rises = transitions.crossing_of(k)
        for input_rising, times in zip((True, False), passages(time, vin, level, settle, time[-1] - window)):
            if not len(times):
                raise MeasurementError(f"the input never {'rises' if input_rising else 'falls'} through "
                                       f"t{k:02d} ({level:.4f} V) after {settle * 1e9:.1f} ns")
            edges = transitions.crossings(time, fine[signal], rises == input_rising)
            delays = []
            for passage in times:
                after = edges[(edges > passage) & (edges <= passage + window)]
                if not len(after):
                    raise MeasurementError(
                        f"t{k:02d}: fine signal {signal} has no {'rising' if rises == input_rising else 'falling'} "
                        f"crossing within {window * 1e9:.1f} ns after the input at {passage * 1e9:.3f} ns")
                # the first one, because kickback just after a clock edge can add a pair of crossings behind it
                delays.append(after[0] - passage)
            means[input_rising].append(np.mean(delays))

    # both directions count equally, because the run holds two or three passages of each, and near the
    # ends of the range their delays differ by up to 2 ns
    rising, falling = np.array(means[True]), np.array(means[False])
    return {"delay": (rising + falling) / 2, "rising": rising, "falling": falling}


def power_mw(time, ivdd, iref, vdd, settle=SETTLE, period=CLOCK_PERIOD):
    """VDD times the supply and ladder currents, averaged over the whole clock periods after `settle`."""
    clocks = int((time[-1] - settle) // period)
    if clocks < 1:
        raise MeasurementError(f"no whole clock period between {settle * 1e9:.1f} ns and the end at "
                               f"{time[-1] * 1e9:.1f} ns")
    stop = settle + clocks * period
    current = waveforms.average(time, -ivdd, settle, stop) + waveforms.average(time, -iref, settle, stop)
    return vdd * current * 1e3


def measure(path, levels, vdd, settle=SETTLE):
    """Delays of t_1 .. t_63 and the power (mW) from the deck's table, given the .dc transition levels (V)."""
    data = waveforms.read_table(path, ["time", "vin", "ivdd", "iref", *FINE])
    figures = crossing_delays(data["time"], data["vin"], np.array([data[name] for name in FINE]), levels, settle)
    figures["power_mw"] = power_mw(data["time"], data["ivdd"], data["iref"], vdd, settle)
    return figures
