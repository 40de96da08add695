"""Spectrum of a coherent code record, and the coherence of a simulated input with its record."""

import math

import numpy as np

from . import MeasurementError

LEAST_SAMPLES = 16
# below this ratio of error to signal power the record holds nothing but rounding (SNDR above 200 dB)
ROUNDING = 1e-20
COHERENCE = 1e-5
HYSTERESIS = 0.1
SPACING = 0.01


def harmonic_bin(harmonic, cycles, samples):
    """The bin of a harmonic of the signal bin, folded into the first Nyquist zone."""
    place = harmonic * cycles % samples
    return min(place, samples - place)


def spectrum(codes, cycles):
    """SNDR, SFDR, HD2 and HD3 (dB) of a coherent record of one code a clock holding `cycles` signal cycles.

    The record is taken without a window, so the signal lies in bin `cycles` alone. Bin powers are one-sided
    mean squares in code^2 (a sine of amplitude A gives A^2 / 2), DC left at zero. The SNDR compares the
    signal bin with the sum of every other bin, the SFDR with the largest of them, and each harmonic is the
    one bin that it folds into.
    """
    try:
        record = np.asarray(codes, float)
    except (TypeError, ValueError):
        raise MeasurementError("the record is not numeric") from None
    if record.ndim != 1:
        raise MeasurementError(f"the record has shape {record.shape}, not one code a clock")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a value that is not finite")
    samples = len(record)
    if isinstance(cycles, bool) or int(cycles) != cycles:
        raise MeasurementError(f"{cycles} signal cycles is not a whole number")
    cycles = int(cycles)
    if samples < LEAST_SAMPLES or not 0 < cycles < samples / 2:
        raise MeasurementError(f"a record of {samples} samples is too short for {cycles} signal cycles")
    if math.gcd(cycles, samples) != 1:
        raise MeasurementError(f"{cycles} cycles in {samples} samples are not coprime, so the record repeats "
                               "its own codes")

    power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2 / samples ** 2
    power[1:(samples + 1) // 2] *= 2
    power[0] = 0.0
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0 or np.sum(rest) <= ROUNDING * signal:
        raise MeasurementError("the record has no signal or no error, so its SNDR is undefined")

    with np.errstate(divide="ignore"):
        figures = {
            "sndr_db": float(10 * np.log10(signal / np.sum(rest))),
            "sfdr_db": float(10 * np.log10(signal / np.max(rest))),
            "hd2_dbc": float(10 * np.log10(power[harmonic_bin(2, cycles, samples)] / signal)),
            "hd3_dbc": float(10 * np.log10(power[harmonic_bin(3, cycles, samples)] / signal)),
        }
    return figures | {"power": power}


def fitted_period(times, name):
    """Slope of a straight line through evenly spaced events, and its rms residual."""
    times = np.asarray(times, float)
    index = np.arange(len(times))
    slope, offset = np.polyfit(index, times, 1)
    residual = float(np.sqrt(np.mean((times - slope * index - offset) ** 2)))
    if slope <= 0 or residual > SPACING * slope:
        raise MeasurementError(f"the {name} events are not evenly spaced (rms {residual:.3g} s against a "
                               f"period of {slope:.4g} s)")
    return float(slope)


def upward_crossings(time, value, start, stop):
    """Instants where the waveform rises through its mid level inside [start, stop], each counted once.

    A crossing counts after the waveform has been below the mid level by a tenth of its amplitude and is
    taken as the last rise through the mid level before it goes as far above, so that a kickback glitch
    near the mid level is not a second crossing.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"the input has no points between {start:.4g} and {stop:.4g} s")
    time, value = time[inside], value[inside]
    middle = (np.max(value) + np.min(value)) / 2
    band = HYSTERESIS * (np.max(value) - np.min(value)) / 2
    if band <= 0:
        raise MeasurementError("the input is flat over the record")

    found, armed, last = [], False, None
    for index in range(1, len(value)):
        if value[index] < middle - band:
            armed, last = True, None
        elif value[index - 1] <= middle < value[index]:
            last = index
        if armed and last is not None and value[index] > middle + band:
            before, after = last - 1, last
            share = (middle - value[before]) / (value[after] - value[before])
            found.append(time[before] + share * (time[after] - time[before]))
            armed, last = False, None
    return np.array(found)


def record_cycles(time, vd, edges, start, samples):
    """Input cycles in `samples` clock periods: the clock period from its rising edges and the input period
    from its upward crossings over the `samples` periods that begin at `start`, each fitted by a line."""
    if len(edges) < 2:
        raise MeasurementError("the clock has fewer than 2 rising edges in the record")
    clock = fitted_period(edges, "clock")
    crossings = upward_crossings(time, vd, start, start + samples * clock)
    if len(crossings) < 2:
        raise MeasurementError(f"the input rises through its mid level {len(crossings)} times in the record")
    return samples * clock / fitted_period(crossings, "input crossing")


def check_coherent(measured, cycles):
    """The input must hold the record's cycles to within COHERENCE (relative), 1.27e-3 cycles at 127."""
    if not abs(measured / cycles - 1) <= COHERENCE:
        raise MeasurementError(f"the input holds {measured:.6f} cycles in the record, not {cycles}, so the "
                               "record is not coherent")
