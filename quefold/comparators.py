"""Fine comparator offsets and noise estimates printed by the model's block decks.

The decks' logs are checked where they run (spice.run); these read the figures that they printed.
"""

import numpy as np

from . import MeasurementError

COMPARATORS = 16
RAMP = ("ramp_start_mv", "ramp_step_mv", "ramp_steps")
NOISE = ("gain_t32_vv", "noise_front_t32_mv", "gain_t34_vv", "noise_front_t34_mv",
         "latch_window_ps", "latch_current_ua", "latch_noise_mv")


def _require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{deck}: no {', '.join(missing)} among the printed figures")
    values = np.array([figures[name] for name in names], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{deck}: a figure is not finite")
    return values


def latch_offsets(figures):
    """The 16 latch offsets in mV at the latch input, from the ramp of benches/model/comparators.sp.

    Every offset must sit half a ramp step below one of the ramp's samples after its first, as the deck
    computes it, so an edited or misread figure fails.
    """
    start, step, steps = _require(figures, RAMP, "comparators.sp")
    if not step > 0 or steps < 2 or steps != round(steps):
        raise MeasurementError(f"comparators.sp: ramp of {steps} steps of {step} mV is not a ramp")
    values = _require(figures, [f"latch_offset_mv{index}" for index in range(COMPARATORS)], "comparators.sp")
    sample = (values - start) / step + 0.5
    for index, (value, place) in enumerate(zip(values, sample)):
        if abs(place - round(place)) > 1e-6:
            raise MeasurementError(f"comparators.sp: latch_offset_mv{index} = {value} lies off the ramp's {step} mV steps")
        if not 1 <= round(place) <= steps:
            raise MeasurementError(f"comparators.sp: latch_offset_mv{index} = {value} lies outside the ramp")
    return values


def stages(figures):
    """The amplifier stages' offsets in mV at the ring and their gains (V/V) from the ring to the latch input,
    each at its own comparator's crossing of the cyclic pattern.

    An offset must lie inside the pattern's amplitude, and a gain must be above 1, because a gain of 1 or less
    (or a negative one, a swapped pair) is no amplifier chain.
    """
    amplitude = _require(figures, ["amplitude_mv"], "comparators.sp")[0]
    offsets = _require(figures, [f"stage_offset_mv{index}" for index in range(COMPARATORS)], "comparators.sp")
    gains = _require(figures, [f"gain_vv{index}" for index in range(COMPARATORS)], "comparators.sp")
    if not amplitude > 0:
        raise MeasurementError(f"comparators.sp: pattern amplitude {amplitude} mV is not positive")
    for index, (offset, gain) in enumerate(zip(offsets, gains)):
        if not abs(offset) < amplitude:
            raise MeasurementError(f"comparators.sp: stage_offset_mv{index} = {offset} lies outside the pattern")
        if not gain > 1:
            raise MeasurementError(f"comparators.sp: gain_vv{index} = {gain} is no amplifier chain's gain")
    return offsets, gains


def shares(figures):
    """Each comparator's offset in mV at the ring in two shares: the amplifier stages' own, and the latch's
    divided by the stages' gain."""
    offsets, gains = stages(figures)
    return offsets, latch_offsets(figures) / gains


def offsets(figures):
    """The 16 comparator offsets in mV referred to the ring, where the model places them: the amplifier
    stages' offset plus the latch's divided by the stages' gain."""
    amplifier, latch = shares(figures)
    return amplifier + latch


def noise(figures):
    """The noise estimates of benches/model/noise.sp, by name.

    The front-end figures are referred to the converter input, the latch's to the latch input. Every one
    must be positive.
    """
    values = _require(figures, NOISE, "noise.sp")
    for name, value in zip(NOISE, values):
        if not value > 0:
            raise MeasurementError(f"noise.sp: {name} = {value} is not positive")
    return dict(zip(NOISE, values.tolist()))
