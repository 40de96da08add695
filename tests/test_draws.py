import math

import numpy as np
import pytest

from quefold import LSB, MeasurementError, codes, draws, model, spectrum

OLD_SLOW_COLD = [34.14, 34.10, 34.30, 33.75, 35.24, 35.56]


def t_density_tail(t, freedom):
    """P(|T| > t) by integrating the density, independently of the incomplete beta function."""
    grid = np.linspace(t, t + 4000, 4_000_001)
    scale = math.exp(math.lgamma((freedom + 1) / 2) - math.lgamma(freedom / 2)) / math.sqrt(freedom * math.pi)
    density = scale * (1 + grid ** 2 / freedom) ** (-(freedom + 1) / 2)
    return 2 * float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(grid)))


@pytest.mark.parametrize("t, freedom, expected", [
    (1.0, 1, 0.5),
    (2.0, 2, 1 - 2 / math.sqrt(6)),
    (3.0, 2, 1 - 3 / math.sqrt(11)),
])
def test_t_tail_of_closed_forms(t, freedom, expected):
    assert draws.t_two_sided(t, freedom) == pytest.approx(expected, abs=1e-10)


@pytest.mark.parametrize("t, freedom", [(1.9, 5.88), (2.5, 7), (0.4, 12.3), (2.0, 199)])
def test_t_tail_against_the_integrated_density(t, freedom):
    assert draws.t_two_sided(t, freedom) == pytest.approx(t_density_tail(t, freedom), abs=2e-6)


def test_f_tail_of_closed_forms():
    # F(2, 2) has P(F > f) = 1 / (1 + f), and F(1, n) is the square of t with n degrees of freedom
    assert draws.f_upper(3.0, 2, 2) == pytest.approx(0.25, abs=1e-12)
    assert draws.f_upper(4.0, 1, 7) == pytest.approx(draws.t_two_sided(2.0, 7), abs=1e-12)
    assert draws.f_upper(1.0, 9, 9) == pytest.approx(0.5, abs=1e-12)


def test_t_quantile_of_seven_degrees_is_about_2_36():
    assert draws.t_quantile(0.05, 7) == pytest.approx(2.364624, abs=1e-5)
    assert draws.t_quantile(0.05, 1) == pytest.approx(12.706205, abs=1e-5)


def test_welch_known_answer_and_both_orders():
    first, second = np.array([1.0, 2, 3, 4, 5]), np.array([2.0, 4, 6, 8, 10])
    t, freedom, p = draws.welch(first, second)
    assert t == pytest.approx(-3 / math.sqrt(2.5))
    assert freedom == pytest.approx(6.25 / (0.0625 + 1))
    assert p == pytest.approx(t_density_tail(abs(t), freedom), abs=2e-6)
    swapped = draws.welch(second, first)
    assert swapped[0] == pytest.approx(-t) and swapped[1:] == pytest.approx((freedom, p))


def test_f_test_known_answer_and_both_orders():
    first, second = np.array([1.0, 2, 3, 4, 5]), np.array([2.0, 4, 6, 8, 10])
    ratio, p = draws.f_test(first, second)
    assert ratio == pytest.approx(0.25)
    # F(4, 4) has P(F < f) = f^2 (f + 3) / (f + 1)^3
    assert p == pytest.approx(2 * 0.25 ** 2 * 3.25 / 1.25 ** 3, abs=1e-10)
    inverse, swapped = draws.f_test(second, first)
    assert inverse == pytest.approx(4.0) and swapped == pytest.approx(p)


def test_equal_samples_show_no_difference():
    values = np.array([33.0, 34.0, 35.0, 36.0])
    figures = draws.compare(values, values[::-1])
    assert figures["mean_difference_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["welch_p"] == pytest.approx(1.0)
    assert figures["variance_ratio"] == pytest.approx(1.0) and figures["f_p"] == pytest.approx(1.0)


def test_detectable_difference_of_eight_seeds():
    model = 35.0 + 0.3 * np.random.default_rng(1).standard_normal(200)
    figures = draws.compare(model, OLD_SLOW_COLD)
    spread = np.std(OLD_SLOW_COLD, ddof=1)
    assert figures["transistor_spread_db"] == pytest.approx(spread)
    assert figures["transistor_mean_db"] == pytest.approx(np.mean(OLD_SLOW_COLD))
    # about 2.4 spreads over the root of eight, a little more for the model's own 200 draws
    found = figures["detectable_difference_8_seeds_db"]
    assert 2.36 * spread / math.sqrt(8) < found < 2.5 * spread / math.sqrt(8)
    doubled = draws.compare(model, 35.0 + 2 * (np.array(OLD_SLOW_COLD) - 35.0))
    assert doubled["detectable_difference_8_seeds_db"] == pytest.approx(2 * found, rel=0.03)


def test_draws_file_and_command(tmp_path, capsys):
    path = tmp_path / "draws.txt"
    path.write_text("# SNDR (dB) of 4 draws, seed 5\n35.1\n34.9\n35.3\n34.7\n")
    assert draws.read_draws(path) == pytest.approx([35.1, 34.9, 35.3, 34.7])
    assert draws.main(["draws", str(path), *map(str, OLD_SLOW_COLD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["model_mean_db"]) == pytest.approx(35.0)
    assert float(printed["transistor_mean_db"]) == pytest.approx(np.mean(OLD_SLOW_COLD), abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("", "no draws"),
    ("# header only\n", "no draws"),
    ("35.1\n34.x\n", "not an SNDR"),
    ("35.1\nnan\n", "not finite"),
    ("35.1\n", "at least 2"),
])
def test_garbled_draws_fail(tmp_path, text, message):
    path = tmp_path / "draws.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        draws.read_draws(path)


def test_missing_draws_or_bad_seeds_fail(tmp_path, capsys):
    with pytest.raises(MeasurementError, match="no such file"):
        draws.read_draws(tmp_path / "absent.txt")
    path = tmp_path / "draws.txt"
    path.write_text("35.1\n34.9\n")
    assert draws.main(["draws", str(path), "34.1", "thirty"]) == 1
    assert draws.main(["draws", str(path), "34.1"]) == 1
    with pytest.raises(MeasurementError, match="constant"):
        draws.compare([35.0, 35.0], [34.0, 34.0])


SIGMAS = "# sigma (V, relative for the ladder), degrees of freedom, standard error\n" \
         "preamp 0.0011 17 0.171\npair 0.0028 20 0.158\nladder 0.0052 31 0.127\ncomparator 0.0015 15 0.183\n"


def test_sigmas_file_reads_each_sigma(tmp_path):
    path = tmp_path / "sigmas.txt"
    path.write_text(SIGMAS)
    found = draws.read_sigmas(path)
    assert (found.preamp, found.pair, found.ladder, found.comparator) == pytest.approx((0.0011, 0.0028, 0.0052, 0.0015))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pair 0.0028 20 0.158\n", ""), "not of"),
    (lambda text: text + "comparator 0.0015 15 0.183\n", "not one sigma's row"),
    (lambda text: text.replace("0.0052", "x"), "not a sigma"),
    (lambda text: text.replace("ladder 0.0052 31 0.127", "ladder 0.0052"), "not one sigma's row"),
    (lambda text: text.replace("0.0015", "-0.0015"), "zero or more"),
])
def test_garbled_sigmas_fail(tmp_path, change, message):
    path = tmp_path / "sigmas.txt"
    path.write_text(change(SIGMAS))
    with pytest.raises(MeasurementError, match=message):
        draws.read_sigmas(path)
    with pytest.raises(MeasurementError, match="no such file"):
        draws.read_sigmas(tmp_path / "absent.txt")


def model_folder(tmp_path, comparator):
    ideal = model.ideal_parameters()
    noisy = model.with_changes(ideal, noise_input=3e-3, noise_comparator=3e-3)
    model.save(ideal, tmp_path / "parameters.json")
    model.save(noisy, tmp_path / "parameters_drawn.json")
    (tmp_path / "sigmas.txt").write_text(f"preamp 0 17 0.1\npair 0 20 0.1\nladder 0 31 0.1\ncomparator {comparator} 15 0.1\n")
    return tmp_path


@pytest.mark.parametrize("cycles", [127, 13])
def test_record_draws_without_mismatch_or_noise_are_the_ideal_quantizer(tmp_path, cycles):
    signal, instants = model.sine(samples=256, cycles=cycles)
    ideal = spectrum.spectrum(codes.quantize(signal(instants)), cycles)["sndr_db"]
    found = draws.record_draws(model_folder(tmp_path, 0), cycles, count=3)
    assert found == pytest.approx([ideal] * 3, abs=1e-9)


def test_record_draws_with_comparator_offsets_spread_below_the_ideal(tmp_path, capsys):
    folder = model_folder(tmp_path, 0.2 * LSB)
    found = draws.record_draws(folder, 127, count=40)
    signal, instants = model.sine(samples=256, cycles=127)
    ideal = spectrum.spectrum(codes.quantize(signal(instants)), 127)["sndr_db"]
    assert np.mean(found) < ideal - 0.2 and np.std(found) > 0.05
    assert draws.main(["draws", str(folder), "127", "35.0", "35.5", "36.0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["model_draws"]) == 200
    assert draws.main(["draws", str(folder), "many", "35.0", "35.5"]) == 1
