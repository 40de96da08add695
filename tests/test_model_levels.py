import shutil

import numpy as np
import pytest

from quefold import LSB, MeasurementError, codes, model, model_levels, post, spectrum, transitions
from synthetic import converter_table, fine_signals, sweep, write_table
from test_delay import FALLING, RISING, make_columns

IDEAL = transitions.ideal(np.arange(1, 64))
AMPLITUDE = 0.5 * 10 ** (-0.03 / 20)
FREQUENCY = 127 / 256 * 50e6
VDD = 1.8
SHIFT = 0.2e-9
CLOCKS = 262


def signal(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * np.asarray(time))


@pytest.fixture(scope="module")
def ideal():
    return model.ideal_parameters()


@pytest.fixture(scope="module")
def delay_columns():
    return make_columns()


def instants(count=256):
    return np.arange(count) * 20e-9 + 100e-9


def test_ideal_levels_without_delays_are_the_ideal_quantizer(ideal):
    found = model_levels.converted(ideal, IDEAL, (np.zeros(63), np.zeros(63)), signal, instants())
    assert np.array_equal(found, codes.quantize(signal(instants())))


def test_equal_delays_read_the_input_that_much_earlier(ideal):
    late = np.full(63, 2e-9)
    found = model_levels.converted(ideal, IDEAL, (late, late), signal, instants())
    assert np.array_equal(found, codes.quantize(signal(instants() - 2e-9)))
    assert not np.array_equal(found, codes.quantize(signal(instants() + 2e-9)))


@pytest.mark.parametrize("k, shift", [(40, 0.6), (40, -0.6), (60, 0.9)])
def test_one_moved_transition_flips_exactly_the_samples_between(ideal, k, shift):
    levels = IDEAL.copy()
    levels[k - 1] += shift * LSB
    level = signal(instants())
    expected = codes.quantize(level)
    place = transitions.ideal(k)
    if shift > 0:
        expected = expected - ((level >= place) & (level < place + shift * LSB))
    else:
        expected = expected + ((level < place) & (level >= place + shift * LSB))
    found = model_levels.converted(ideal, levels, (np.zeros(63), np.zeros(63)), signal, instants())
    assert np.count_nonzero(found != codes.quantize(level)) > 0
    assert np.array_equal(found, expected)


def test_offsets_and_noise_of_the_parameters_are_left_out(ideal):
    noisy = model.with_changes(ideal, comparator_offset=np.full(16, 5e-3), noise_input=2e-3, noise_comparator=2e-3)
    found = model_levels.converted(noisy, IDEAL, (np.zeros(63), np.zeros(63)), signal, instants())
    assert np.array_equal(found, codes.quantize(signal(instants())))


@pytest.mark.parametrize("levels, message", [
    (IDEAL[:-1], "63 transitions"),
    (np.concatenate([IDEAL[:10], IDEAL[11:12], IDEAL[10:11], IDEAL[12:]]), "out of order"),
])
def test_wrong_levels_fail(ideal, levels, message):
    with pytest.raises(MeasurementError, match=message):
        model_levels.converted(ideal, levels, (np.zeros(63), np.zeros(63)), signal, instants())


@pytest.mark.parametrize("offset", [0.3e-9, -0.45e-9])
def test_fitted_offset_finds_the_shift_of_the_instants(ideal, offset):
    delays = (RISING, FALLING)
    output = model_levels.converted(ideal, IDEAL, delays, signal, instants() + offset)
    found = model_levels.fitted_offset(ideal, IDEAL, delays, signal, instants(), output)
    assert found == pytest.approx(offset, abs=11e-12)


def write_levels(folder, shifts=None):
    folder.mkdir(parents=True)
    vd = sweep()
    fine = 2.5 * fine_signals(vd, shifts)
    write_table(folder / "static_amp.txt", {"vd": vd, **{f"a{j}": fine[j] for j in range(16)}})


def write_draw(folder, p, delay_columns, shifts=None, delay=True, bench="sndr", cycles=127):
    write_levels(folder / "levels", shifts)
    levels = model_levels.measured_levels(folder / "levels")
    if delay:
        (folder / "delay").mkdir()
        write_table(folder / "delay" / "delay.txt", delay_columns)
    frequency = cycles / 256 * 50e6

    def vd(time):
        return AMPLITUDE * np.sin(2 * np.pi * frequency * np.asarray(time))

    def plant(edges, code):
        decisions = edges - model_levels.CLOCK_PERIOD + SHIFT
        return model_levels.converted(p, levels, (RISING, FALLING), vd, decisions)

    (folder / bench).mkdir()
    converter_table(folder / bench / "sndr.txt", vd, 25e-9, clocks=CLOCKS, spoil=plant)
    return folder


def test_compare_reads_back_planted_draws(tmp_path, ideal, delay_columns):
    model.save(ideal, tmp_path / "parameters.json")
    nominal = write_draw(tmp_path / "nominal", ideal, delay_columns)
    write_draw(tmp_path / "slow", ideal, delay_columns, delay=False, bench="sndr_slow", cycles=13)
    shutil.move(tmp_path / "slow" / "sndr_slow", nominal / "sndr_slow")
    moved = write_draw(tmp_path / "moved", ideal, delay_columns, shifts={40: 0.6}, delay=False)
    same = write_draw(tmp_path / "same", ideal, delay_columns)
    figures = model_levels.compare(tmp_path, nominal, [moved, same], VDD)

    assert figures["offset_ps"] == pytest.approx(SHIFT * 1e12, abs=11)
    for name in ("nominal_nyquist", "nominal_slow", "moved_nyquist", "same_nyquist"):
        assert figures[f"{name}_model_differing_samples"] == 0
        assert figures[f"{name}_model_sndr_db"] == pytest.approx(figures[f"{name}_transistor_sndr_db"], abs=1e-9)
    assert figures["moved_nyquist_transistor_sndr_db"] != pytest.approx(figures["nominal_nyquist_transistor_sndr_db"],
                                                                      abs=1e-3)
    assert "moved_nyquist_model_own_delays_sndr_db" not in figures
    assert figures["same_nyquist_model_own_delays_differing_samples"] == 0
    assert figures["same_delay_change_rms_ps"] == pytest.approx(0, abs=1e-6)
    assert "moved_slow_transistor_sndr_db" not in figures


def test_a_draw_without_its_levels_fails(tmp_path, ideal, delay_columns):
    model.save(ideal, tmp_path / "parameters.json")
    nominal = write_draw(tmp_path / "nominal", ideal, delay_columns)
    shutil.rmtree(nominal / "levels")
    with pytest.raises(MeasurementError, match="no such table"):
        model_levels.compare(tmp_path, nominal, [], VDD)


def test_a_nominal_draw_without_its_delays_fails(tmp_path, ideal, delay_columns):
    model.save(ideal, tmp_path / "parameters.json")
    nominal = write_draw(tmp_path / "nominal", ideal, delay_columns, delay=False)
    with pytest.raises(MeasurementError, match="no such table"):
        model_levels.compare(tmp_path, nominal, [], VDD)


@pytest.mark.parametrize("k", [1, 63])
def test_end_margin_of_equal_and_split_delays(k):
    levels = IDEAL.copy()
    same = (np.full(63, 2e-9), np.full(63, 2e-9))
    assert model_levels.end_margin_lsb(levels, same, k, amplitude=0.5, frequency=25e6) == pytest.approx(
        (0.5 - abs(levels[k - 1])) / LSB, abs=1e-9)
    # a gap of a third of the period leaves the input cos(pi / 3) = 0.5 of its amplitude at both delays
    split = (np.full(63, 2e-9), np.full(63, 2e-9 + 1 / 3 / 25e6))
    assert model_levels.end_margin_lsb(levels, split, k, amplitude=0.5, frequency=25e6) == pytest.approx(
        (0.25 - abs(levels[k - 1])) / LSB, abs=1e-9)
    assert model_levels.end_margin_lsb(levels, split[::-1], k, amplitude=0.5, frequency=25e6) == pytest.approx(
        (0.25 - abs(levels[k - 1])) / LSB, abs=1e-9)
