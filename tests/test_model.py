import json
from pathlib import Path

import numpy as np
import pytest

from quefold import LSB, MeasurementError, codes, fit, grading, model, model_sndr, post, spectrum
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
    figures = spectrum.spectrum(model.codes(levels, slopes, p, signal, instants), model.CYCLES)
    assert abs(figures["sndr_db"] - 37.9) < 0.1
    assert figures["sndr_db"] == pytest.approx(spectrum.spectrum(codes.quantize(signal(instants)), model.CYCLES)["sndr_db"], abs=0.01)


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
    base = spectrum.spectrum(model.codes(levels, slopes, p, signal, instants), model.CYCLES)["sndr_db"]
    common = model.with_changes(p, delay_rising=np.full(63, 2e-9), delay_falling=np.full(63, 2e-9))
    shifted = model.codes(levels, slopes, common, signal, instants)
    assert np.array_equal(shifted, codes.quantize(signal(instants - 2e-9)))
    assert spectrum.spectrum(shifted, model.CYCLES)["sndr_db"] == pytest.approx(base, abs=0.05)
    alternating = np.where(np.arange(63) % 2, 100e-12, -100e-12)
    spread = model.with_changes(p, delay_rising=alternating, delay_falling=alternating)
    worse = spectrum.spectrum(model.codes(levels, slopes, spread, signal, instants), model.CYCLES)["sndr_db"]
    # 100 ps times the sine's rms slope of about 3.5 LSB/ns is 0.35 LSB rms of added error
    expected = 37.9 - 10 * np.log10(1 + 12 * 0.35 ** 2)
    assert worse == pytest.approx(expected, abs=0.6)


def test_rising_and_falling_delays_are_not_swapped(ideal):
    p, levels, slopes = ideal
    signal, instants = model.sine()
    late = model.with_changes(p, delay_rising=np.full(63, 1e-9))
    output = model.codes(levels, slopes, late, signal, instants)
    # away from the turns, where the input is monotonic over the last nanosecond
    rising = signal(instants) > signal(instants - 1e-9)
    falling = signal(instants) < signal(instants - 1e-9)
    steady = np.abs(signal(instants)) < 0.45
    assert np.array_equal(output[rising & steady], codes.quantize(signal(instants - 1e-9))[rising & steady])
    assert np.array_equal(output[falling & steady], codes.quantize(signal(instants))[falling & steady])


def test_a_peak_shorter_than_the_delay_difference_is_swallowed(ideal):
    p, levels, slopes = ideal
    amplitude, omega = 0.49, 2 * np.pi * 24.8e6
    signal = lambda time: amplitude * np.sin(omega * np.asarray(time))
    instants = np.arange(0, 200e-9, 10e-12)
    # the input stays above t63 (and below t1) for 1.95 ns at each of its five peaks (and troughs)
    window = (np.pi - 2 * np.arcsin(levels[-1] / amplitude)) / omega
    ends = [k - 1 for k in (1, 63)]
    for difference in (0.5e-9, 2.5e-9):
        rising, falling = np.full(63, 1e-9), np.full(63, 1e-9)
        rising[ends[1]], falling[ends[0]] = 1e-9 + difference, 1e-9 + difference
        output = model.codes(levels, slopes, model.with_changes(p, delay_rising=rising, delay_falling=falling),
                             signal, instants)
        kept = max(window - difference, 0.0)
        assert np.count_nonzero(output == 63) * 10e-12 == pytest.approx(5 * kept, abs=0.1e-9)
        assert np.count_nonzero(output == 0) * 10e-12 == pytest.approx(5 * kept, abs=0.1e-9)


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


def test_pooled_sigma_of_known_deviations():
    assert fit.pooled_sigma([1.0, -1.0, 2.0, -2.0]) == pytest.approx((np.sqrt(10 / 4), 4))
    assert fit.pooled_sigma([1.0, -1.0, 2.0, -2.0], fitted=1) == pytest.approx((np.sqrt(10 / 3), 3))
    assert fit.pooled_sigma(np.full((4, 5), 3e-3))[0] == pytest.approx(3e-3)
    draws = np.random.default_rng(1).standard_normal(20000) * 2e-3
    assert fit.pooled_sigma(draws)[0] == pytest.approx(2e-3, rel=0.02)
    assert fit.sigma_uncertainty(16) == pytest.approx(0.1768, abs=1e-4)
    assert fit.sigma_uncertainty(31) == pytest.approx(0.1270, abs=1e-4)
    with pytest.raises(MeasurementError):
        fit.pooled_sigma([1.0, 2.0], fitted=1)
    with pytest.raises(MeasurementError):
        fit.pooled_sigma([1.0, np.nan, 2.0])


def test_ladder_units_from_tap_differences():
    taps = model.ideal_parameters().taps
    deviations = np.where(np.arange(32) % 2, 0.01, -0.01)
    deviations[[3, 20]] = 0.03, -0.03
    drawn = model.ladder_taps(taps, deviations)
    assert drawn[0] == pytest.approx(taps[0]) and drawn[-1] == pytest.approx(taps[-1])
    assert fit.ladder_units(taps, drawn) == pytest.approx(deviations, abs=1e-12)
    assert fit.ladder_units(taps, model.ladder_taps(taps, -deviations)) == pytest.approx(-deviations, abs=1e-12)
    # a common scale is the ends' business, not a unit's
    scaled = taps[0] + (taps - taps[0]) * 1.02
    assert fit.ladder_units(taps, scaled) == pytest.approx(np.zeros(32), abs=1e-12)
    with pytest.raises(MeasurementError):
        fit.ladder_units(taps, drawn[:32])


def write_folder_tables(where, phases, z=4.5e3):
    u = np.arange(-0.7, 0.7 + 5e-3, 10e-3)
    where.mkdir(exist_ok=True)
    (where / "network").write_text(f" frequency z\n 1000 {z}\n")
    for pair in range(model.PAIRS):
        columns = [u] + [z * (model.PAIR_SIGN[pair] * 2e-5 * np.tanh((u - phases[m, pair]) / 0.12) + 1e-6 * pair)
                         for m in range(model.FOLDERS)]
        names = "u " + " ".join(f"out{m}" for m in range(model.FOLDERS))
        np.savetxt(where / f"pair{pair}", np.column_stack(columns), header=names, comments="")


def test_folder_fit_recovers_each_folders_pair_phase(tmp_path):
    phases = np.arange(20).reshape(4, 5) * 0.3e-3 - 3e-3
    write_folder_tables(tmp_path / "folder", phases)
    amplitude, width, phase = fit.folder(tmp_path / "folder")
    assert phase == pytest.approx(phases, abs=1e-7)
    assert amplitude == pytest.approx(np.full((4, 5), 2e-5), rel=1e-5)
    assert width == pytest.approx(np.full((4, 5), 0.12), rel=1e-5)
    table = (tmp_path / "folder" / "pair2").read_text().replace("out3", "outx")
    (tmp_path / "folder" / "pair2").write_text(table)
    with pytest.raises(MeasurementError, match="no column out3"):
        fit.folder(tmp_path / "folder")


def test_each_folder_takes_its_own_pair_phase(fitted):
    levels = model.transitions(fitted)[0]
    phase = np.broadcast_to(fitted.pair_phase, (4, 5)).copy()
    assert model.transitions(model.with_changes(fitted, pair_phase=phase))[0] == pytest.approx(levels, abs=1e-9)
    phase[1, 2] += 3e-3
    moved = (model.transitions(model.with_changes(fitted, pair_phase=phase))[0] - levels) / LSB
    # folder 1's pair 2 takes preamp 9, which crosses at t40
    assert np.argmax(np.abs(moved)) == 39 and moved[39] > 0.04
    assert np.max(np.abs(moved[np.abs(np.arange(63) - 39) > 8])) < 0.2 * moved[39]
    with pytest.raises(MeasurementError, match="pair_phase"):
        model.with_changes(fitted, pair_phase=np.zeros((3, 5)))


def test_zero_sigmas_give_every_draw_the_nominal_sndr(ideal):
    p, levels, slopes = ideal
    signal, instants = model.sine()
    nominal = spectrum.spectrum(model.codes(levels, slopes, p, signal, instants), model.CYCLES)["sndr_db"]
    draws = model.draws_sndr(p, model.Sigmas(0.0, 0.0, 0.0, 0.0), 5, seed=5)
    assert draws == pytest.approx(np.full(5, nominal), abs=1e-9)


@pytest.mark.parametrize("samples, cycles", [(256, 127), (2048, 1019)])
def test_draws_are_judged_at_their_own_record(ideal, samples, cycles):
    p, levels, slopes = ideal
    signal, instants = model.sine(samples=samples, cycles=cycles)
    nominal = spectrum.spectrum(model.codes(levels, slopes, p, signal, instants), cycles)["sndr_db"]
    assert nominal > 36
    draws = model.draws_sndr(p, model.Sigmas(0.0, 0.0, 0.0, 0.0), 2, seed=5, samples=samples, cycles=cycles)
    assert draws == pytest.approx(np.full(2, nominal), abs=1e-9)


def test_wider_sigmas_lower_the_draws(fitted):
    levels, slopes = model.transitions(fitted)
    signal, instants = model.sine()
    nominal = spectrum.spectrum(model.codes(levels, slopes, fitted, signal, instants), model.CYCLES)["sndr_db"]
    narrow = model.Sigmas(preamp=1.5e-3, pair=2e-3, ladder=0.005, comparator=1.8e-3)
    wide = model.Sigmas(preamp=3e-3, pair=4e-3, ladder=0.01, comparator=3.6e-3)
    once = model.draws_sndr(fitted, narrow, 30, seed=5)
    twice = model.draws_sndr(fitted, wide, 30, seed=5)
    assert np.array_equal(once, model.draws_sndr(fitted, narrow, 30, seed=5))
    assert np.median(twice) < np.median(once) - 0.5 < nominal
    assert np.min(once) < np.median(once) and np.min(twice) < np.median(twice)
    # doubled sigmas roughly quadruple the error power that the draws add
    added = lambda sndr: 10 ** (-np.median(sndr) / 10) - 10 ** (-nominal / 10)
    assert 2.5 < added(twice) / added(once) < 6


def test_each_sigma_draws_its_own_block(ideal):
    p = ideal[0]
    generator = np.random.default_rng(2)
    drawn = model.draw(p, model.Sigmas(preamp=1e-3, pair=0.0, ladder=0.0, comparator=0.0), generator)
    assert np.std(drawn.offset - p.offset) == pytest.approx(1e-3, rel=0.5) and np.array_equal(drawn.taps, p.taps)
    assert not np.any(drawn.comparator_offset) and not np.any(drawn.pair_phase)
    drawn = model.draw(p, model.Sigmas(preamp=0.0, pair=0.0, ladder=0.01, comparator=0.0), generator)
    assert np.std(fit.ladder_units(p.taps, drawn.taps)) == pytest.approx(0.01, rel=0.4)
    assert not np.any(drawn.offset)
    drawn = model.draw(p, model.Sigmas(preamp=0.0, pair=2e-3, ladder=0.0, comparator=3e-3), generator)
    assert drawn.pair_phase.shape == (4, 5) and np.std(drawn.pair_phase) == pytest.approx(2e-3, rel=0.4)
    assert np.std(drawn.comparator_offset) == pytest.approx(3e-3, rel=0.4)
    with pytest.raises(MeasurementError):
        model.Sigmas(preamp=-1e-3, pair=0.0, ladder=0.0, comparator=0.0)


def write_model_runs(folder, p, transistors):
    model_folder, sndr_folder = folder / "model", folder / "sndr"
    model_folder.mkdir()
    sndr_folder.mkdir()
    model.save(model.with_changes(p, delay_rising=np.zeros(63), delay_falling=np.zeros(63)),
               model_folder / "parameters.json")
    model.save(p, model_folder / "parameters_drawn.json")
    (sndr_folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in transistors.items()))
    return model_folder, sndr_folder


TRANSISTORS = {"sndr_db": 34.9, "sfdr_db": 41.5, "hd3_dbc": -41.5, "samples": 256,
               **{name: 0.0 for name in model_sndr.ERRORS}}


def test_ideal_model_on_the_sndr_record(tmp_path, ideal):
    model_folder, sndr_folder = write_model_runs(tmp_path, ideal[0], TRANSISTORS)
    rows = model_sndr.compare(model_folder, sndr_folder)
    signal, instants = model.sine(samples=256, cycles=127)
    quantizer = spectrum.spectrum(codes.quantize(signal(instants)), 127)
    assert rows["sndr_db"][0] == pytest.approx(quantizer["sndr_db"], abs=0.05)
    assert rows["hd3_dbc"][0] == pytest.approx(quantizer["hd3_dbc"], abs=0.5)
    assert rows["sndr_db"][1] == 34.9 and rows["hd3_dbc"][1] == -41.5
    assert all(abs(rows[name][0]) < 0.05 for name in model_sndr.ERRORS)


def test_a_lag_entering_the_top_shows_in_its_band_and_direction(tmp_path, ideal):
    p = ideal[0]
    late = np.zeros(63)
    late[55:] = 400e-12
    model_folder, sndr_folder = write_model_runs(tmp_path, model.with_changes(p, delay_rising=late), TRANSISTORS)
    rows = model_sndr.compare(model_folder, sndr_folder)
    assert rows["err_rise_b7_lsb"][0] < -0.2
    assert abs(rows["err_fall_b7_lsb"][0]) < 0.05 and abs(rows["err_rise_b0_lsb"][0]) < 0.05
    assert rows["sndr_db"][0] < 37.5


def test_the_record_lists_model_less_transistors(tmp_path, ideal, capsys):
    model_folder, sndr_folder = write_model_runs(tmp_path, ideal[0], TRANSISTORS)
    assert model_sndr.main(["model_sndr", str(model_folder), str(sndr_folder), "make model-sndr CORNER=tt"]) == 0
    text = capsys.readouterr().out
    sndr = model_sndr.compare(model_folder, sndr_folder)["sndr_db"][0]
    assert f"| sndr_db | {sndr:.2f} | 34.90 | {sndr - 34.9:+.2f} |" in text
    assert "| 7 | " in text


def test_a_missing_or_foreign_transistor_record_fails(tmp_path, ideal):
    model_folder, sndr_folder = write_model_runs(tmp_path, ideal[0], TRANSISTORS | {"samples": 100})
    with pytest.raises(MeasurementError, match="100 samples"):
        model_sndr.compare(model_folder, sndr_folder)
    (sndr_folder / "post.log").write_text("sndr_db = 34.9\nsfdr_db = forty\n")
    with pytest.raises(MeasurementError, match="sfdr_db"):
        model_sndr.compare(model_folder, sndr_folder)
    (sndr_folder / "post.log").unlink()
    with pytest.raises(MeasurementError, match="post did not run"):
        model_sndr.compare(model_folder, sndr_folder)
    (sndr_folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in TRANSISTORS.items()))
    (model_folder / "parameters_drawn.json").unlink()
    with pytest.raises(MeasurementError, match="parameters_drawn"):
        model_sndr.compare(model_folder, sndr_folder)


def quarter_crossing_degrees(weights):
    """Where fine signal 1 crosses zero with four pure sine folds 45 degrees apart."""
    angle = np.linspace(0, 22.5, 225001)
    folds = np.sin(np.radians(angle)[None, :] - np.radians(45) * np.arange(4)[:, None])
    signal = weights[1] @ folds
    return angle[np.nonzero(np.diff(np.sign(signal)))[0][0]]


@pytest.mark.parametrize("outer, degrees", [(1.0, 10.80), (1.0824, 11.25), (1 / 1.0824, 10.35)])
def test_voltage_driven_ring_puts_the_quarter_crossing_by_its_grading(outer, degrees):
    units = np.array([outer if k % 4 in (0, 3) else 1.0 for k in range(32)])
    stiff = 1e6
    assert quarter_crossing_degrees(model.ring_weights(units, stiff) * stiff) == pytest.approx(degrees, abs=0.01)


def test_regrading_matches_the_graded_ring_under_load():
    plain = model.ring_weights(np.full(32, 500.0), 1 / 4490)
    graded = model.ring_weights(np.array([1.25 if k % 4 in (0, 3) else 1.0 for k in range(32)]) * 4000 / 9, 1 / 4490)
    assert np.allclose(model.regraded(plain, 1.25), graded, atol=1e-6)
    assert np.allclose(model.regraded(graded, 1.0), plain, atol=1e-6)
    assert plain[1, 0] == pytest.approx(0.75 * plain[0, 0] + 0.25 * plain[4, 0])


def test_grading_picks_the_ratio_of_the_lowest_worst_set(fitted):
    narrow = model.with_changes(fitted, pair_range=fitted.pair_range * 0.8)
    ratios = np.array([1.0, 1.2, 1.4])
    table, best = grading.sweep([fitted, narrow], ratios)
    swapped, best_swapped = grading.sweep([narrow, fitted], ratios)
    assert best == best_swapped
    assert np.allclose(table, swapped[:, ::-1])
    assert best == ratios[np.argmin(table.max(axis=1))]
    assert table[0, 0] > table[1, 0]


def test_grading_without_parameters_fails(tmp_path):
    (tmp_path / "bad.json").write_text("{}")
    assert grading.main(["grading", str(tmp_path / "bad.json")]) == 1
    with pytest.raises(MeasurementError):
        grading.sweep([])


def test_a_dc_table_regrades_as_the_model_does(tmp_path, fitted):
    vd = np.arange(-0.6, 0.6 + 1e-9, 0.5e-3)
    fine = model.fine_signals(fitted, vd)
    names = ["vd", *[f"f{j}" for j in range(16)]]
    rows = np.column_stack([vd, *fine])
    (tmp_path / "transfer.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    table = grading.Sweep(tmp_path / "transfer.txt")
    for ratio in (1.0, 1.3):
        assert grading.dnl_max(table, ratio) == pytest.approx(grading.dnl_max(fitted, ratio), abs=0.01)
    assert grading.dnl_max(table, 1.3) < grading.dnl_max(table, 1.0) - 0.05
