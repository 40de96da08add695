"""Crossing delay of each transition and the converter's power, from the table of benches/model/delay.sp."""

import numpy as np

from . import CODES, LSB, MeasurementError, transitions, waveforms
from .post import rising_edges

FINE = [f"f{j}" for j in range(transitions.FINE_SIGNALS)]
SETTLE = 25e-9
CLOCK_PERIOD = 20e-9
WINDOW = 5e-9
BEFORE_EDGE = 5e-9
LEAST_PASSAGES = 2
SHALLOW = 2 * LSB


def passages(time, vin, level, start, stop):
    """Times at which the input rises and falls through `level`, within [start, stop]."""
    found = []
    for rising in (True, False):
        times = transitions.crossings(time, vin - level, rising)
        found.append(times[(times >= start) & (times <= stop)])
    return found


def before_an_edge(crossings, edges, before=BEFORE_EDGE):
    """Whether each crossing lies within `before` ahead of the next rising clock edge."""
    following = np.searchsorted(edges, crossings, side="left")
    inside = following < len(edges)
    gap = np.full(len(crossings), np.inf)
    gap[inside] = edges[following[inside]] - crossings[inside]
    return gap <= before


def passage_delays(time, vin, signal, level, rises, start, stop, window=WINDOW, shallow=SHALLOW):
    """Per direction of the input, the passages through `level` and each one's delay to the first crossing of
    its fine signal, in the direction that the passage gives it, within `window` after it.

    A passage without that crossing gets NaN where one of the two excursions of the input that it bounds
    goes less than `shallow` beyond the level (the slow turn at a peak, which the front end can swallow, so
    that its signal neither leaves nor comes back), and fails elsewhere.
    """
    found = {}
    turns = np.sort(np.concatenate(passages(time, vin, level, time[0], time[-1])))
    for input_rising, times in zip((True, False), passages(time, vin, level, start, stop)):
        direction = rises == input_rising
        edges = transitions.crossings(time, signal, direction)
        delays = []
        for passage in times:
            after = edges[(edges > passage) & (edges <= passage + window)]
            if len(after):
                # the first one, because kickback just after a clock edge can add a pair of crossings behind it
                delays.append(after[0] - passage)
                continue
            place = np.searchsorted(turns, passage)
            bounds = (turns[place - 1] if place > 0 else time[0], passage,
                      turns[place + 1] if place + 1 < len(turns) else time[-1])
            depth = min(np.max(np.abs(vin - level)[(time >= low) & (time <= high)], initial=0.0)
                        for low, high in zip(bounds[:-1], bounds[1:]))
            if depth >= shallow:
                raise MeasurementError(f"no {'rising' if direction else 'falling'} crossing of its fine signal within "
                                       f"{window * 1e9:.1f} ns after the input at {passage * 1e9:.3f} ns, and the "
                                       f"input goes {depth / LSB:.2f} LSB or more beyond it on either side")
            delays.append(np.nan)
        found[input_rising] = (times, np.array(delays))
    return found


def crossing_delays(time, vin, fine, levels, edges, settle=SETTLE, window=WINDOW, before=BEFORE_EDGE):
    """Delay of t_1 .. t_63 (s) with the input rising and falling, each the mean over the passages whose fine
    signal crosses within `before` ahead of a rising clock edge.

    A latch decides on its input as it stands at the edge, with the latches in reset before it. A crossing
    in the half period of evaluation, or just after either clock edge, is moved by the latches' load and
    kickback, which no decision sees, so those passages are left out. The input must slide across the clock
    period for every transition to have passages in the window.

    A transition that the input never passes in one direction after `settle` is listed in "unpassed", and one
    whose fine signal does not follow its shallow passages, or follows them only outside the window, in
    "unflipped", as (k, rising). Either takes the delay of the nearest transition timed in that direction.
    "swallowed" counts the shallow passages without a crossing. Passages closer than `window` to the end are
    left out.
    """
    time, vin, fine, levels, edges = (np.asarray(value, float) for value in (time, vin, fine, levels, edges))
    if fine.shape != (transitions.FINE_SIGNALS, len(time)) or vin.shape != time.shape:
        raise MeasurementError(f"expected the input and {transitions.FINE_SIGNALS} fine signals over "
                               f"{len(time)} points, got {vin.shape} and {fine.shape}")
    if levels.shape != (CODES - 1,):
        raise MeasurementError(f"expected {CODES - 1} transition levels, got {levels.shape}")

    means = {True: np.full(CODES - 1, np.nan), False: np.full(CODES - 1, np.nan)}
    spreads, halves, counts, unpassed, unflipped = [], [], [], [], []
    swallowed = 0
    for k, level in zip(range(1, CODES), levels):
        signal, rises = transitions.crossing_of(k)
        try:
            found = passage_delays(time, vin, fine[signal], level, rises, settle, time[-1] - window, window)
        except MeasurementError as error:
            raise MeasurementError(f"t{k:02d}: {error}") from None
        for input_rising, (times, delays) in found.items():
            if not len(times):
                unpassed.append((k, input_rising))
                continue
            flipped = np.isfinite(delays)
            swallowed += int(np.count_nonzero(~flipped))
            kept = delays[flipped][before_an_edge(times[flipped] + delays[flipped], edges, before)]
            # with some passages swallowed, a signal that crosses only where a kick helps it is one that no
            # decision sees flip
            if len(kept) < LEAST_PASSAGES and not np.all(flipped):
                unflipped.append((k, input_rising))
                continue
            if len(kept) < LEAST_PASSAGES:
                raise MeasurementError(
                    f"t{k:02d}: {len(kept)} of {len(times)} {'rising' if input_rising else 'falling'} passages cross "
                    f"within {before * 1e9:.1f} ns before a clock edge, fewer than {LEAST_PASSAGES}; the input must "
                    "slide across the clock period")
            means[input_rising][k - 1] = np.mean(kept)
            spreads.append(np.std(kept, ddof=1))
            halves.append(np.mean(kept[0::2]) - np.mean(kept[1::2]))
            counts.append(len(kept))

    for input_rising, values in means.items():
        timed = np.nonzero(np.isfinite(values))[0]
        if not len(timed):
            raise MeasurementError(f"no transition is timed with the input {'rising' if input_rising else 'falling'} "
                                   f"after {settle * 1e9:.1f} ns")
        for index in np.nonzero(~np.isfinite(values))[0]:
            values[index] = values[timed[np.argmin(np.abs(timed - index))]]

    rising, falling = means[True], means[False]
    return {"delay": (rising + falling) / 2, "rising": rising, "falling": falling,
            "spread": float(np.sqrt(np.mean(np.square(spreads)))), "halves": float(np.sqrt(np.mean(np.square(halves)))),
            "fewest": int(min(counts)), "unpassed": unpassed, "unflipped": unflipped, "swallowed": swallowed}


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
    data = waveforms.read_table(path, ["time", "vin", "clk", "ivdd", "iref", *FINE])
    edges = rising_edges(data["time"], data["clk"], vdd / 2)
    figures = crossing_delays(data["time"], data["vin"], np.array([data[name] for name in FINE]), levels, edges,
                              settle)
    figures["power_mw"] = power_mw(data["time"], data["ivdd"], data["iref"], vdd, settle)
    return figures


def peak_overdrive(path, vd, static, k, settle=SETTLE, window=(-4e-9, 8e-9)):
    """How far the fine signal of an end transition gets past its crossing at the input's peaks beyond it (V),
    as the mean over the peaks after `settle` of its extremum within `window` of each peak, beside the static
    sweep's value at the same inputs. `vd` and `static` are the .dc sweep and that fine signal along it.
    Positive values pass the transition, so a dynamic figure below zero means that the front end swallows the
    peaks there."""
    data = waveforms.read_table(path, ["time", "vin", *FINE])
    time, vin = data["time"], data["vin"]
    signal, rises = transitions.crossing_of(k)
    top = k > CODES // 2
    sign = 1.0 if rises == top else -1.0
    outward = vin if top else -vin
    inside = np.nonzero(time > settle)[0]
    inside = inside[(inside > 0) & (inside < len(time) - 1)]
    peaks = inside[(outward[inside] >= outward[inside - 1]) & (outward[inside] > outward[inside + 1])
                   & (outward[inside] > 0.9 * np.max(outward))]
    if not len(peaks):
        raise MeasurementError(f"the input never turns beyond t{k:02d} after {settle * 1e9:.1f} ns")
    fine = sign * data[FINE[signal]]
    dynamic = [np.max(fine[(time >= time[i] + window[0]) & (time <= time[i] + window[1])]) for i in peaks]
    return float(np.mean(dynamic)), float(np.mean(sign * np.interp(vin[peaks], vd, static)))
