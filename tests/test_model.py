import json
from pathlib import Path

import numpy as np
import pytest

from quefold import LSB, MeasurementError, codes, fit, model
from quefold.transitions import crossing_of

CASES = Path(__file__).parent / "cases"
IDEAL = (np.arange(1, 64) - 32) * LSB


@pytest.fixture(scope="module")
def ideal():
    p = model.ideal_parameters()
    return p, *model.transitions(p)


@pytest.fixture(scope="module")
def fitted():
    return model.load(CASES / "model_tt.json")


def test_ideal_parameters_give_ideal_transitions(ideal):
    p, levels, slopes = ideal
    assert np.max(np.abs(levels - IDEAL)) < 0.002 * LSB


def test_ideal_parameters_give_the_quantizer_sndr(ideal):
    p, levels, slopes = ideal
    signal, instants = model.sine()
    figures = model.spectrum_figures(model.codes(levels, slopes, p, signal, instants))
    assert abs(figures["sndr_db"] - 37.9) < 0.1
    assert figures["sndr_db"] == pytest.approx(model.spectrum_figures(codes.quantize(signal(instants)))["sndr_db"], abs=0.01)


def test_comparator_offset_moves_its_transitions_by_offset_over_slope(ideal):
    p, levels, slopes = ideal
    rising, falling = 16, 32
    assert crossing_of(rising)[1] and not crossing_of(falling)[1]
    offsets = np.zeros(16)
    offsets[crossing_of(rising)[0]] = 3e-3
    offsets[crossing_of(falling)[0]] = 3e-3
    moved = model.thresholds(levels, slopes, model.with_changes(p, comparator_offset=offsets)) - levels
    assert moved[rising - 1] == pytest.approx(3e-3 / abs(slopes[rising - 1]), rel=1e-9)
    assert moved[falling - 1] == pytest.approx(-3e-3 / abs(slopes[falling - 1]), rel=1e-9)
    assert np.count_nonzero(moved) == 3


def test_twice_the_ring_gain_halves_the_offset_error(ideal):
    p, levels, slopes = ideal
    signal = crossing_of(20)[0]
    offsets = np.zeros(16)
    offsets[signal] = 2e-3
    weights = p.weights.copy()
    weights[signal] *= 2
    stronger = model.with_changes(p, weights=weights)
    stronger_levels, stronger_slopes = model.transitions(stronger)
    once = model.thresholds(levels, slopes, model.with_changes(p, comparator_offset=offsets))[19] - levels[19]
    twice = (model.thresholds(stronger_levels, stronger_slopes, model.with_changes(stronger, comparator_offset=offsets))[19]
             - stronger_levels[19])
    assert stronger_levels == pytest.approx(levels, abs=1e-9)
    assert twice == pytest.approx(once / 2, rel=1e-6)


def test_swapped_preamp_offset_moves_its_crossing_the_other_way(ideal):
    p, levels, slopes = ideal
    preamp = 7
    own = 4 * preamp + 4
    offsets = np.zeros(model.NODES)
    offsets[preamp + 1] = 0.5 * LSB
    up = model.transitions(model.with_changes(p, offset=offsets))[0]
    down = model.transitions(model.with_changes(p, offset=-offsets))[0]
    assert up[own - 1] - levels[own - 1] == pytest.approx(0.5 * LSB, rel=0.05)
    assert down[own - 1] - levels[own - 1] == pytest.approx(-0.5 * LSB, rel=0.05)


def test_delay_spread_costs_sndr_and_a_common_delay_does_not(ideal):
    p, levels, slopes = ideal
    signal, instants = model.sine()
    base = model.spectrum_figures(model.codes(levels, slopes, p, signal, instants))["sndr_db"]
    common = model.with_changes(p, delay_rising=np.full(63, 2e-9), delay_falling=np.full(63, 2e-9))
    shifted = model.codes(levels, slopes, common, signal, instants)
    assert np.array_equal(shifted, codes.quantize(signal(instants - 2e-9)))
    assert model.spectrum_figures(shifted)["sndr_db"] == pytest.approx(base, abs=0.05)
    alternating = np.where(np.arange(63) % 2, 100e-12, -100e-12)
    spread = model.with_changes(p, delay_rising=alternating, delay_falling=alternating)
    worse = model.spectrum_figures(model.codes(levels, slopes, spread, signal, instants))["sndr_db"]
    # 100 ps times the sine's rms slope of about 3.5 LSB/ns is 0.35 LSB rms of added error
    expected = 37.9 - 10 * np.log10(1 + 12 * 0.35 ** 2)
    assert worse == pytest.approx(expected, abs=0.6)


def test_rising_and_falling_delays_are_not_swapped(ideal):
    p, levels, slopes = ideal
    signal, instants = model.sine()
    late = model.with_changes(p, delay_rising=np.full(63, 1e-9))
    output = model.codes(levels, slopes, late, signal, instants)
    rising = signal(instants) > signal(instants - 1e-10)
    assert np.array_equal(output[rising], codes.quantize(signal(instants - 1e-9))[rising])
    assert np.array_equal(output[~rising], codes.quantize(signal(instants))[~rising])


def test_noise_is_referred_through_the_slope():
    p = model.with_changes(model.ideal_parameters(), noise_input=0.3e-3, noise_comparator=0.4e-3)
    assert model.noise_lsb(np.array([1.0, -2.0]), p) * LSB == pytest.approx([0.5e-3, np.hypot(0.3e-3, 0.2e-3)])


def test_lower_closing_resistor_pushes_the_end_transitions_out(fitted):
    levels = model.transitions(fitted)[0]
    strong = model.transitions(model.with_changes(fitted, g_closure=fitted.g_closure * 4))[0]
    weak = model.transitions(model.with_changes(fitted, g_closure=fitted.g_closure / 2))[0]
    assert strong[0] < levels[0] - 0.5 * LSB and strong[-1] > levels[-1] + 0.5 * LSB
    assert levels[0] < weak[0] and weak[-1] < levels[-1]
    assert np.abs(strong[31] - levels[31]) < 0.05 * LSB


def test_agreement_is_the_rms_difference():
    model_levels = IDEAL + np.where(np.arange(63) < 21, 0.3 * LSB, 0.0)
    assert model.agreement_lsb(model_levels, IDEAL) == pytest.approx(np.sqrt(21 * 0.09 / 63))
    assert model.agreement_lsb(IDEAL, model_levels) == pytest.approx(np.sqrt(21 * 0.09 / 63))
    with pytest.raises(MeasurementError):
        model.agreement_lsb(IDEAL[:62], IDEAL)


def test_spectrum_of_a_known_tone_and_spur():
    n = np.arange(2048)
    record = np.sin(2 * np.pi * 1021 * n / 2048) + 0.01 * np.sin(2 * np.pi * 3 * 1021 * n / 2048)
    figures = model.spectrum_figures(record)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    with pytest.raises(MeasurementError):
        model.spectrum_figures(np.ones(2048))


def test_enob_and_walden_figure():
    assert model.enob(37.88) == pytest.approx(6.0, abs=1e-3)
    assert model.walden_fj(6.4e-3, 6.02 * 5 + 1.76) == pytest.approx(6.4e-3 / (32 * 50e6) * 1e15)


def test_parameters_round_trip(tmp_path, fitted):
    path = tmp_path / "p.json"
    model.save(fitted, path, corner="tt")
    again = model.load(path)
    assert again.g_closure == fitted.g_closure and np.array_equal(again.weights, fitted.weights)


def test_missing_or_garbled_parameters_fail(tmp_path):
    text = json.loads((CASES / "model_tt.json").read_text())
    del text["parameters"]["taps"]
    (tmp_path / "missing.json").write_text(json.dumps(text))
    with pytest.raises(MeasurementError, match="taps"):
        model.load(tmp_path / "missing.json")
    text = json.loads((CASES / "model_tt.json").read_text())
    text["parameters"]["range"][3] = "wide"
    (tmp_path / "garbled.json").write_text(json.dumps(text))
    with pytest.raises(MeasurementError, match="numeric"):
        model.load(tmp_path / "garbled.json")
    text = json.loads((CASES / "model_tt.json").read_text())
    text["parameters"]["weights"] = text["parameters"]["weights"][:15]
    (tmp_path / "short.json").write_text(json.dumps(text))
    with pytest.raises(MeasurementError, match="weights"):
        model.load(tmp_path / "short.json")
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(MeasurementError):
        model.load(tmp_path / "broken.json")


def test_tanh_fit_recovers_known_values_in_either_direction():
    x = np.linspace(-0.6, 0.6, 121)
    a, c, w = fit.fit_tanh(x, 2e-5 * np.tanh((x - 0.1) / 0.3))
    assert (a, c, w) == pytest.approx((2e-5, 0.1, 0.3), rel=1e-6)
    a, c, w, b = fit.fit_tanh(x, -0.2 * np.tanh((x + 0.05) / 0.1) + 0.01, with_constant=True)
    assert (a, c, w, b) == pytest.approx((-0.2, -0.05, 0.1, 0.01), rel=1e-6)
    with pytest.raises(MeasurementError):
        fit.fit_tanh(x, np.ones_like(x))
    with pytest.raises(MeasurementError):
        fit.fit_tanh(x[:5], x[:5])


def test_network_fit_recovers_the_closure(tmp_path):
    g = (8e-5, 4e-5, 1e-5)
    impedance = np.linalg.inv(model.conductance(*g))
    for source, node in fit.INJECTED.items():
        names = ["zd", *[f"z{i}" for i in range(16)]]
        rows = [" frequency " + " ".join(names), " 1000 " + " ".join(f"{v:.12e}" for v in impedance[:, node])]
        (tmp_path / f"network_{source}").write_text("\n".join(rows) + "\n")
    assert fit.network(tmp_path) == pytest.approx(g, rel=1e-9)
    (tmp_path / "network_iinj7").write_text(" frequency zd\n 1000 1.0\n")
    with pytest.raises(MeasurementError):
        fit.network(tmp_path)
