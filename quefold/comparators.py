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


def offsets(figures):
    """The 16 offsets in mV, referred to the comparator input, from benches/model/comparators.sp.

    Every offset must sit half a ramp step below one of the ramp's samples after its first, as the deck
    computes it, so an edited or misread figure fails.
    """
    start, step, steps = _require(figures, RAMP, "comparators.sp")
    if not step > 0 or steps < 2 or steps != round(steps):
        raise MeasurementError(f"comparators.sp: ramp of {steps} steps of {step} mV is not a ramp")
    values = _require(figures, [f"offset_mv{index}" for index in range(COMPARATORS)], "comparators.sp")
    sample = (values - start) / step + 0.5
    for index, (value, place) in enumerate(zip(values, sample)):
        if abs(place - round(place)) > 1e-6:
            raise MeasurementError(f"comparators.sp: offset_mv{index} = {value} lies off the ramp's {step} mV steps")
        if not 1 <= round(place) <= steps:
            raise MeasurementError(f"comparators.sp: offset_mv{index} = {value} lies outside the ramp")
    return values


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
