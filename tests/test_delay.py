import numpy as np
import pytest

from quefold import MeasurementError, delay, transitions
from synthetic import fine_signals

FREQUENCY = 50e6 * 1021 / 2048
AMPLITUDE = 0.495
STEP = 10e-12
STOP = 130e-9
LEVELS = transitions.ideal(np.arange(1, 64))
RISING = 1.2e-9 + 12e-12 * np.arange(1, 64)
FALLING = 2.6e-9 - 9e-12 * np.arange(1, 64)
RISING[[19, 39]] = 1.0e-9, 2.0e-9
FALLING[[19, 39]] = 1.4e-9, 2.8e-9
EARLY = 1e-9


def sine(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)


def fine(time):
    """Each fine signal as the static transfer of the input read back by a delay that takes the chosen value
    at every crossing, an extra nanosecond before the settling time."""
    rows = []
    for signal in range(transitions.FINE_SIGNALS):
        places, delays = [], []
        for k in range(1, 64):
            if transitions.crossing_of(k)[0] != signal:
                continue
            for rising, passages in zip((True, False), delay.passages(time, sine(time), LEVELS[k - 1], 0, STOP)):
                late = (RISING if rising else FALLING)[k - 1] + np.where(passages < delay.SETTLE, EARLY, 0)
                places += list(passages + late)
                delays += list(late)
        order = np.argsort(places)
        moved = time - np.interp(time, np.array(places)[order], np.array(delays)[order])
        rows.append(fine_signals(sine(moved))[signal])
    return np.array(rows)


def currents(time):
    pulse = ((time - delay.SETTLE) % delay.CLOCK_PERIOD) < 5e-9
    return -(3e-3 + 2e-3 * pulse), np.full_like(time, -133e-6)


def write_table(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


@pytest.fixture(scope="module")
def columns():
    time = np.arange(0, STOP + STEP / 2, STEP)
    ivdd, iref = currents(time)
    signals = fine(time)
    return {"time": time, "vin": sine(time), "ivdd": ivdd, "iref": iref,
            **{name: signals[j] for j, name in enumerate(delay.FINE)}}


def test_delays_of_each_edge(tmp_path, columns):
    figures = delay.measure(write_table(tmp_path / "delay.txt", columns), LEVELS, 1.8)
    assert figures["rising"] == pytest.approx(RISING, abs=2e-12)
    assert figures["falling"] == pytest.approx(FALLING, abs=2e-12)
    assert figures["delay"] == pytest.approx((RISING + FALLING) / 2, abs=2e-12)
    assert figures["delay"][39] == pytest.approx(2 * figures["delay"][19], abs=4e-12)


def test_power_over_whole_clocks(tmp_path, columns):
    figures = delay.measure(write_table(tmp_path / "delay.txt", columns), LEVELS, 1.8)
    assert figures["power_mw"] == pytest.approx(1.8 * (3.5e-3 + 133e-6) * 1e3, rel=1e-3)


def test_missing_column_fails(tmp_path, columns):
    kept = {name: value for name, value in columns.items() if name != "iref"}
    with pytest.raises(MeasurementError, match="no column iref"):
        delay.measure(write_table(tmp_path / "delay.txt", kept), LEVELS, 1.8)


def test_missing_crossing_fails(columns):
    time = columns["time"]
    signal, _ = transitions.crossing_of(10)
    passage = delay.passages(time, columns["vin"], LEVELS[9], delay.SETTLE, STOP)[0][0]
    crossing = passage + RISING[9]
    held = np.array([columns[name] for name in delay.FINE])
    near = (time > crossing - 0.5e-9) & (time < passage + delay.WINDOW + 1e-9)
    held[signal, near] = held[signal, near][0]
    with pytest.raises(MeasurementError, match="t10: fine signal 6 has no"):
        delay.crossing_delays(time, columns["vin"], held, LEVELS)


def test_short_run_fails(columns):
    short = columns["time"] < 60e-9
    signals = np.array([columns[name][short] for name in delay.FINE])
    with pytest.raises(MeasurementError, match="the input never"):
        delay.crossing_delays(columns["time"][short], columns["vin"][short], signals, LEVELS)
    with pytest.raises(MeasurementError, match="no whole clock period"):
        delay.power_mw(columns["time"][:2000], columns["ivdd"][:2000], columns["iref"][:2000], 1.8)
