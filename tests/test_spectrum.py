import numpy as np
import pytest

from quefold import MeasurementError, codes, spectrum

N = 256
CYCLES = 127


def tone(cycles, amplitude=1.0, phase=0.3, samples=N):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def test_sine_with_two_known_spurs():
    record = tone(31) + tone(50, 10 ** (-50 / 20), 1.1) + tone(90, 10 ** (-56 / 20), 2.0)
    figures = spectrum.spectrum(record, 31)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(-10 * np.log10(1e-5 + 10 ** -5.6), abs=1e-6)
    assert figures["power"][31] == pytest.approx(0.5, rel=1e-9)
    assert figures["power"][50] == pytest.approx(0.5e-5, rel=1e-6)


@pytest.mark.parametrize("larger, smaller", [(50, 90), (90, 50)])
def test_largest_spur_sets_the_sfdr_in_either_order(larger, smaller):
    record = tone(31) + tone(larger, 10 ** (-47 / 20)) + tone(smaller, 10 ** (-53 / 20))
    figures = spectrum.spectrum(record, 31)
    assert figures["sfdr_db"] == pytest.approx(47.0, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(-10 * np.log10(10 ** -4.7 + 10 ** -5.3), abs=1e-6)


def test_planted_third_harmonic():
    record = tone(31) + tone(3 * 31, 0.01, 0.7) + tone(2 * 31, 10 ** (-46 / 20), 0.2)
    figures = spectrum.spectrum(record, 31)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(-46.0, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)


def test_third_harmonic_that_folds():
    assert spectrum.harmonic_bin(3, CYCLES, N) == 125
    assert spectrum.harmonic_bin(2, CYCLES, N) == 2
    record = tone(CYCLES) + tone(3 * CYCLES, 0.01, 0.7) + tone(2 * CYCLES, 10 ** (-46 / 20), 0.2)
    figures = spectrum.spectrum(record, CYCLES)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(-46.0, abs=0.1)
    assert figures["power"][125] == pytest.approx(0.5e-4, rel=1e-6)


def test_nyquist_bin_is_not_doubled():
    record = tone(CYCLES, phase=0.0) + 0.01 * (-1.0) ** np.arange(N)
    figures = spectrum.spectrum(record, CYCLES)
    assert figures["power"][N // 2] == pytest.approx(1e-4, rel=1e-9)
    assert figures["sndr_db"] == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=1e-6)


def test_ideal_six_bit_quantizer():
    level = tone(1021, 0.5 * 10 ** (-0.03 / 20), 0.1, 2048)
    figures = spectrum.spectrum(codes.quantize(level), 1021)
    assert figures["sndr_db"] == pytest.approx(6.02 * 6 + 1.76, abs=0.1)
    assert figures["sfdr_db"] > 48


@pytest.mark.parametrize("record, cycles", [
    (tone(5, samples=8), 3),
    (tone(3, samples=15), 2),
    (tone(31), 128),
    (tone(31), 0),
    (tone(31), 31.5),
])
def test_record_too_short_for_its_signal_bin(record, cycles):
    with pytest.raises(MeasurementError, match="too short|whole number"):
        spectrum.spectrum(record, cycles)


def test_cycles_that_share_a_factor_with_the_samples():
    with pytest.raises(MeasurementError, match="coprime"):
        spectrum.spectrum(codes.quantize(tone(126, 0.4)), 126)


def test_record_without_signal_or_without_error():
    with pytest.raises(MeasurementError, match="no signal or no error"):
        spectrum.spectrum(np.full(N, 32), CYCLES)
    with pytest.raises(MeasurementError, match="no signal or no error"):
        spectrum.spectrum(tone(CYCLES), CYCLES)


@pytest.mark.parametrize("record", [
    np.where(np.arange(N) == 7, np.nan, tone(CYCLES)),
    np.where(np.arange(N) == 7, np.inf, tone(CYCLES)),
    np.ones((2, N)),
    ["a"] * N,
])
def test_garbled_record(record):
    with pytest.raises(MeasurementError):
        spectrum.spectrum(record, CYCLES)


def waveform(frequency, stop=5.3e-6, step=50e-12, glitch=0.0):
    time = np.arange(0, stop, step)
    value = 0.5 * np.sin(2 * np.pi * frequency * time)
    # kickback-like spikes at every clock edge
    value += glitch * np.exp(-((time % 20e-9) / 0.2e-9) ** 2)
    return time, value


def test_coherent_input_is_counted():
    time, vd = waveform(24.8046875e6, glitch=0.02)
    measured = spectrum.record_cycles(time, vd, np.arange(256) * 20e-9, 50e-9, 256)
    assert measured == pytest.approx(127, rel=3e-6)
    spectrum.check_coherent(measured, 127)


@pytest.mark.parametrize("frequency", [24.8046875e6 * (1 + 1e-4), 24.8046875e6 * (1 - 1e-4), 126 / 256 * 50e6])
def test_input_off_the_record_frequency_fails(frequency):
    time, vd = waveform(frequency)
    measured = spectrum.record_cycles(time, vd, np.arange(256) * 20e-9, 50e-9, 256)
    with pytest.raises(MeasurementError, match="not coherent"):
        spectrum.check_coherent(measured, 127)


def test_clock_off_its_period_fails():
    time, vd = waveform(24.8046875e6)
    measured = spectrum.record_cycles(time, vd, np.arange(256) * 20.002e-9, 50e-9, 256)
    with pytest.raises(MeasurementError, match="not coherent"):
        spectrum.check_coherent(measured, 127)


def test_flat_or_noisy_input_fails():
    time = np.arange(0, 5.3e-6, 50e-12)
    with pytest.raises(MeasurementError, match="flat"):
        spectrum.record_cycles(time, np.zeros(len(time)), np.arange(256) * 20e-9, 50e-9, 256)
    noise = np.random.default_rng(3).standard_normal(len(time))
    with pytest.raises(MeasurementError, match="evenly spaced"):
        spectrum.record_cycles(time, noise, np.arange(256) * 20e-9, 50e-9, 256)
