import numpy as np
import pytest

from quefold import MeasurementError, delay, transitions
from quefold.post import rising_edges
from synthetic import fine_signals

FREQUENCY = 50e6 * 39 / 80
AMPLITUDE = 0.498
STEP = 10e-12
STOP = 870e-9
VDD = 1.8
LEVELS = transitions.ideal(np.arange(1, 64))
RISING = 1.2e-9 + 12e-12 * np.arange(1, 64)
FALLING = 2.6e-9 - 9e-12 * np.arange(1, 64)
RISING[[19, 39]] = 1.0e-9, 2.0e-9
FALLING[[19, 39]] = 1.4e-9, 2.8e-9
EARLY = 1e-9
EVALUATION = 0.3e-9


def sine(time, amplitude=AMPLITUDE, frequency=FREQUENCY):
    return amplitude * np.sin(2 * np.pi * frequency * time)


def clock(time):
    return np.where((time - 5e-9) % delay.CLOCK_PERIOD < 10e-9, VDD, 0.0)


def fine(time, amplitude=AMPLITUDE, frequency=FREQUENCY):
    """Each fine signal as the static transfer of the input read back by a delay that takes the chosen value at
    every crossing, 0.3 ns more where the crossing falls in the half period after a rising clock edge, and an
    extra nanosecond before the settling time."""
    rows = []
    vin = sine(time, amplitude, frequency)
    for signal in range(transitions.FINE_SIGNALS):
        places, delays = [], []
        for k in range(1, 64):
            if transitions.crossing_of(k)[0] != signal:
                continue
            for rising, passages in zip((True, False), delay.passages(time, vin, LEVELS[k - 1], 0, STOP)):
                late = (RISING if rising else FALLING)[k - 1] + np.where(passages < delay.SETTLE, EARLY, 0)
                late = late + np.where((passages + late - 5e-9) % delay.CLOCK_PERIOD < 10e-9, EVALUATION, 0)
                places += list(passages + late)
                delays += list(late)
        order = np.argsort(places)
        moved = time - np.interp(time, np.array(places)[order], np.array(delays)[order])
        rows.append(fine_signals(sine(moved, amplitude, frequency))[signal])
    return np.array(rows)


def currents(time):
    pulse = ((time - delay.SETTLE) % delay.CLOCK_PERIOD) < 5e-9
    return -(3e-3 + 2e-3 * pulse), np.full_like(time, -133e-6)


def write_table(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


def make_columns(amplitude=AMPLITUDE, frequency=FREQUENCY, stop=STOP):
    time = np.arange(0, stop + STEP / 2, STEP)
    ivdd, iref = currents(time)
    signals = fine(time, amplitude, frequency)
    return {"time": time, "vin": sine(time, amplitude, frequency), "clk": clock(time), "ivdd": ivdd, "iref": iref,
            **{name: signals[j] for j, name in enumerate(delay.FINE)}}


@pytest.fixture(scope="module")
def columns():
    return make_columns()


@pytest.fixture(scope="module")
def figures(columns, tmp_path_factory):
    return delay.measure(write_table(tmp_path_factory.mktemp("delay") / "delay.txt", columns), LEVELS, VDD)


def test_delays_of_each_edge_before_the_clock(figures):
    assert figures["rising"] == pytest.approx(RISING, abs=2e-12)
    assert figures["falling"] == pytest.approx(FALLING, abs=2e-12)
    assert figures["delay"] == pytest.approx((RISING + FALLING) / 2, abs=2e-12)
    assert figures["delay"][39] == pytest.approx(2 * figures["delay"][19], abs=4e-12)
    assert figures["unpassed"] == []


def test_repeatability_figures(figures):
    assert 4 <= figures["fewest"] <= 6
    assert figures["spread"] < 1e-12 and figures["halves"] < 1e-12


def test_passages_spread_by_a_known_amount(columns):
    shifted = {name: value.copy() for name, value in columns.items()}
    signal = transitions.crossing_of(32)[0]
    time = columns["time"]
    edges = rising_edges(time, columns["clk"], VDD / 2)
    rising = delay.passages(time, columns["vin"], LEVELS[31], delay.SETTLE, STOP)[0]
    kept = rising[delay.before_an_edge(rising + RISING[31], edges)]
    # every other kept passage of t32 crosses 40 ps later, so the halves differ by 40 ps and the mean moves by
    # half of that if the count is even
    late = kept[0::2] + RISING[31]
    bent = shifted[delay.FINE[signal]]
    for crossing in late:
        near = (time > crossing - 0.1e-9) & (time < crossing + 0.1e-9)
        bent[near] = np.interp(time[near] - 40e-12, time, columns[delay.FINE[signal]])
    found = delay.crossing_delays(time, columns["vin"], np.array([shifted[name] for name in delay.FINE]), LEVELS,
                                  edges)
    expected = RISING[31] + 40e-12 * len(late) / len(kept)
    assert found["rising"][31] == pytest.approx(expected, abs=2e-12)
    assert found["halves"] * np.sqrt(126) == pytest.approx(40e-12, abs=3e-12)


def test_power_over_whole_clocks(figures):
    assert figures["power_mw"] == pytest.approx(1.8 * (3.5e-3 + 133e-6) * 1e3, rel=1e-3)


def test_transitions_not_passed_take_their_neighbours_delays(tmp_path):
    columns = make_columns(amplitude=0.48)
    found = delay.measure(write_table(tmp_path / "delay.txt", columns), LEVELS, VDD)
    assert sorted(found["unpassed"]) == [(1, False), (1, True), (63, False), (63, True)]
    assert found["rising"][62] == pytest.approx(RISING[61], abs=2e-12)
    assert found["falling"][62] == pytest.approx(FALLING[61], abs=2e-12)
    assert found["rising"][0] == pytest.approx(RISING[1], abs=2e-12)
    assert found["falling"][0] == pytest.approx(FALLING[1], abs=2e-12)
    assert found["rising"][1:62] == pytest.approx(RISING[1:62], abs=2e-12)


def test_a_swallowed_end_transition_takes_its_neighbours_delays(columns):
    # the input goes 0.9 LSB beyond t63, and its fine signal is held on the near side from when the input
    # rises past 0.45 V until 4 ns after it falls back
    signal = transitions.crossing_of(63)[0]
    held = np.array([columns[name] for name in delay.FINE])
    time = columns["time"]
    high = np.zeros(len(time), bool)
    for rise, fall in zip(*delay.passages(time, columns["vin"], 0.45, 0, STOP)):
        high |= (time > rise) & (time < fall + 4e-9)
    held[signal, high] = np.maximum(held[signal, high], 0.01)
    edges = rising_edges(columns["time"], columns["clk"], VDD / 2)
    found = delay.crossing_delays(columns["time"], columns["vin"], held, LEVELS, edges)
    assert sorted(found["unflipped"]) == [(63, False), (63, True)] and found["unpassed"] == []
    assert 38 <= found["swallowed"] <= 42
    assert found["rising"][62] == pytest.approx(RISING[61], abs=2e-12)
    assert found["falling"][62] == pytest.approx(FALLING[61], abs=2e-12)
    assert found["rising"][:62] == pytest.approx(RISING[:62], abs=2e-12)

    # one peak after the settling time followed, the rest swallowed: too few to time, so not flipped either
    peaks = list(zip(*delay.passages(time, columns["vin"], 0.45, 0, STOP)))
    rise, fall = next((rise, fall) for rise, fall in peaks if rise > delay.SETTLE)
    once = (time > rise) & (time < fall + 4e-9)
    held[signal, once] = columns[delay.FINE[signal]][once]
    found = delay.crossing_delays(time, columns["vin"], held, LEVELS, edges)
    assert sorted(found["unflipped"]) == [(63, False), (63, True)]
    assert found["rising"][62] == pytest.approx(RISING[61], abs=2e-12)


def test_missing_column_fails(tmp_path, columns):
    for missing in ("iref", "clk"):
        kept = {name: value for name, value in columns.items() if name != missing}
        with pytest.raises(MeasurementError, match=f"no column {missing}"):
            delay.measure(write_table(tmp_path / "delay.txt", kept), LEVELS, VDD)


def test_garbled_table_fails(tmp_path, columns):
    path = write_table(tmp_path / "delay.txt", columns)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "nan?", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        delay.measure(path, LEVELS, VDD)
    with pytest.raises(MeasurementError, match="no such table"):
        delay.measure(tmp_path / "absent.txt", LEVELS, VDD)


def test_missing_crossing_fails(columns):
    time = columns["time"]
    signal, _ = transitions.crossing_of(10)
    passage = delay.passages(time, columns["vin"], LEVELS[9], delay.SETTLE, STOP)[0][0]
    crossing = passage + RISING[9]
    held = np.array([columns[name] for name in delay.FINE])
    near = (time > crossing - 0.5e-9) & (time < passage + delay.WINDOW + 1e-9)
    held[signal, near] = held[signal, near][0]
    edges = rising_edges(time, columns["clk"], VDD / 2)
    with pytest.raises(MeasurementError, match="t10: no rising crossing"):
        delay.crossing_delays(time, columns["vin"], held, LEVELS, edges)


def test_input_that_does_not_slide_across_the_clock_fails():
    columns = make_columns(frequency=50e6 * 1021 / 2048, stop=300e-9)
    edges = rising_edges(columns["time"], columns["clk"], VDD / 2)
    with pytest.raises(MeasurementError, match="slide across the clock period"):
        delay.crossing_delays(columns["time"], columns["vin"], np.array([columns[name] for name in delay.FINE]),
                              LEVELS, edges)


def test_short_run_fails(columns):
    short = columns["time"] < 60e-9
    signals = np.array([columns[name][short] for name in delay.FINE])
    edges = rising_edges(columns["time"], columns["clk"], VDD / 2)
    with pytest.raises(MeasurementError, match="slide across the clock period"):
        delay.crossing_delays(columns["time"][short], columns["vin"][short], signals, LEVELS, edges)
    with pytest.raises(MeasurementError, match="no whole clock period"):
        delay.power_mw(columns["time"][:2000], columns["ivdd"][:2000], columns["iref"][:2000], VDD)
    with pytest.raises(MeasurementError, match="rising edges"):
        rising_edges(columns["time"][:400], columns["clk"][:400], VDD / 2)


def test_clock_edges_one_a_period(columns):
    edges = rising_edges(columns["time"], columns["clk"], VDD / 2)
    assert len(edges) == 44
    assert edges - 5e-9 - delay.CLOCK_PERIOD * np.arange(44) == pytest.approx(np.zeros(44), abs=STEP)


def peak_table(path, loss, level=0.479, gain=0.1, late=1e-9):
    """The delay deck's table with fine signals 11 and 13, which fall through t63 and t1, the static lines
    -gain (v -+ level) of the input `late` ago, scaled by `loss`, and the other signals flat."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    vin = sine(time)
    ivdd, iref = currents(time)
    columns = {"time": time, "vin": vin, "clk": clock(time), "ivdd": ivdd, "iref": iref}
    columns |= {name: np.zeros_like(time) for name in delay.FINE}
    columns["f11"] = -loss * gain * (sine(time - late) - level)
    columns["f13"] = -loss * gain * (sine(time - late) + level)
    return write_table(path, columns)


@pytest.mark.parametrize("loss", [1.0, 0.8])
def test_peak_overdrive_of_both_ends(tmp_path, loss):
    path = peak_table(tmp_path / "delay.txt", loss)
    vd = np.linspace(-0.6, 0.6, 241)
    # t63 falls on fine signal 11, t1 on fine signal 13, so past either end the signal's own sign flips
    dynamic, static = delay.peak_overdrive(path, vd, -0.1 * (vd - 0.479), 63)
    assert static == pytest.approx(0.1 * (AMPLITUDE - 0.479), abs=2e-5)
    assert dynamic == pytest.approx(loss * 0.1 * (AMPLITUDE - 0.479), abs=2e-5)
    dynamic, static = delay.peak_overdrive(path, vd, -0.1 * (vd + 0.479), 1)
    assert static == pytest.approx(0.1 * (AMPLITUDE - 0.479), abs=2e-5)
    assert dynamic == pytest.approx(loss * 0.1 * (AMPLITUDE - 0.479), abs=2e-5)


def test_peak_overdrive_without_peaks_or_signal_fails(tmp_path):
    path = peak_table(tmp_path / "delay.txt", 1.0)
    vd = np.linspace(-0.6, 0.6, 241)
    with pytest.raises(MeasurementError, match="never turns"):
        delay.peak_overdrive(path, vd, vd, 63, settle=STOP)
    text = path.read_text().replace(" f11 ", " f99 ", 1)
    path.write_text(text)
    with pytest.raises(MeasurementError, match="no column"):
        delay.peak_overdrive(path, vd, vd, 63)
