import numpy as np
import pytest

from quefold import LSB, MeasurementError, agreement, post, transitions
from synthetic import fine_signals, sweep
from test_post import converter_table, ramp_input, write_table

DELAY = 25e-9
RISING = [k for k in range(1, 64) if transitions.crossing_of(k)[1]]
FALLING = [k for k in range(1, 64) if not transitions.crossing_of(k)[1]]


def write_static(folder, shifts):
    vd = sweep()
    fine = fine_signals(vd, shifts)
    write_table(folder / "static.txt", {"vd": vd, **{f"f{j}": fine[j] for j in range(16)}})


def write_ramp(folder, rising_lsb, falling_lsb, static_shifts=None):
    """A ramp whose transitions sit at the .dc places plus the given offsets for rising and falling crossings."""
    static_shifts = static_shifts or {}
    places = transitions.ideal(np.arange(1, 64)) + np.array(
        [(static_shifts.get(k, 0.0) + (rising_lsb if k in RISING else falling_lsb)) * LSB for k in range(1, 64)])

    def spoil(edges, code):
        return agreement.quantize(ramp_input(edges - DELAY + post.SAMPLE_AFTER_EDGE), places)

    converter_table(folder / "ramp.txt", ramp_input, DELAY, spoil=spoil)
    (folder / "run.sp").write_text("ramp\n.param vdd=1.8\n")


def figures_of(folder, capsys):
    assert agreement.main(["agreement", str(folder), str(folder)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_quantizer_matches_the_ideal_one_on_ideal_levels():
    levels = transitions.ideal(np.arange(1, 64))
    vd = np.array([-0.6, -0.5 + LSB + 1e-9, -1e-9, 0.0, LSB * 1.5, 0.49, 0.6])
    assert list(agreement.quantize(vd, levels)) == [0, 1, 31, 32, 33, 63, 63]


def test_agreeing_ramp(tmp_path, capsys):
    shifts = {10: 0.3, 40: -0.2}
    write_static(tmp_path, shifts)
    write_ramp(tmp_path, 0.0, 0.0, shifts)
    figures = figures_of(tmp_path, capsys)
    assert figures["max_code_diff_lsb"] == 0
    assert figures["samples_off"] == 0
    assert figures["rising_shift_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["falling_shift_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["delay_ns"] == pytest.approx(25.0, abs=0.5)


def test_split_crossings_have_their_size_and_sign(tmp_path, capsys):
    write_static(tmp_path, {})
    write_ramp(tmp_path, 0.4, -0.4)
    figures = figures_of(tmp_path, capsys)
    assert figures["max_code_diff_lsb"] == 1
    assert figures["samples_off"] > 10
    assert figures["rising_shift_lsb"] == pytest.approx(0.4, abs=0.1)
    assert figures["falling_shift_lsb"] == pytest.approx(-0.4, abs=0.1)


def test_swapped_sign_reads_swapped(tmp_path, capsys):
    write_static(tmp_path, {})
    write_ramp(tmp_path, -0.4, 0.4)
    figures = figures_of(tmp_path, capsys)
    assert figures["rising_shift_lsb"] == pytest.approx(-0.4, abs=0.1)
    assert figures["falling_shift_lsb"] == pytest.approx(0.4, abs=0.1)


def test_common_shift_goes_into_the_delay(tmp_path, capsys):
    write_static(tmp_path, {})
    write_ramp(tmp_path, 0.6, -0.2)
    figures = figures_of(tmp_path, capsys)
    assert figures["rising_shift_lsb"] == pytest.approx(0.4, abs=0.1)
    assert figures["falling_shift_lsb"] == pytest.approx(-0.4, abs=0.1)
    assert figures["delay_ns"] == pytest.approx(25.0 + 0.2 * LSB / (1.1 / 1.7e-6) * 1e9, abs=2.0)


def test_two_codes_off_at_a_fixed_delay():
    time = np.linspace(0, 1.8e-6, 3601)
    vd = ramp_input(time)
    at = np.arange(100e-9, 1.75e-6, 20e-9)
    levels = transitions.ideal(np.arange(1, 64))
    output = agreement.quantize(np.interp(at - DELAY, time, vd), levels + 1.6 * LSB)
    figures = agreement.compare(at, output, time, vd, levels, [DELAY])
    assert figures["max_code_diff_lsb"] == 2
    assert figures["rising_shift_lsb"] == pytest.approx(1.6, abs=0.15)
    assert figures["falling_shift_lsb"] == pytest.approx(1.6, abs=0.15)


def test_missing_tables_fail(tmp_path, capsys):
    write_static(tmp_path, {})
    write_ramp(tmp_path, 0.0, 0.0)
    (tmp_path / "ramp.vcd").unlink()
    assert agreement.main(["agreement", str(tmp_path), str(tmp_path)]) == 1
    assert "no such VCD file" in capsys.readouterr().err
    (tmp_path / "static.txt").unlink()
    assert agreement.main(["agreement", str(tmp_path), str(tmp_path)]) == 1
    assert "static.txt: no such table" in capsys.readouterr().err


def test_ramp_without_its_supply_fails(tmp_path, capsys):
    write_static(tmp_path, {})
    write_ramp(tmp_path, 0.0, 0.0)
    (tmp_path / "run.sp").write_text("ramp\n")
    assert agreement.main(["agreement", str(tmp_path), str(tmp_path)]) == 1
    assert "no single vdd parameter" in capsys.readouterr().err


def test_missing_transition_fails(tmp_path, capsys):
    write_static(tmp_path, {})
    write_ramp(tmp_path, 0.0, 0.0)
    vd = sweep()
    fine = fine_signals(vd)
    fine[3] = np.abs(fine[3])
    write_table(tmp_path / "static.txt", {"vd": vd, **{f"f{j}": fine[j] for j in range(16)}})
    assert agreement.main(["agreement", str(tmp_path), str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_falling_input_is_refused():
    time = np.linspace(0, 2e-6, 2001)
    vd = 0.5 - 0.5 * time / 2e-6
    at = np.arange(40e-9, 1.9e-6, 20e-9)
    output = agreement.quantize(np.interp(at - DELAY, time, vd), transitions.ideal(np.arange(1, 64)))
    with pytest.raises(MeasurementError, match="does not rise"):
        agreement.compare(at, output, time, vd, transitions.ideal(np.arange(1, 64)), post.DELAYS)


def test_levels_out_of_order_are_refused():
    levels = transitions.ideal(np.arange(1, 64))
    levels[[5, 6]] = levels[[6, 5]]
    with pytest.raises(MeasurementError, match="rising transitions"):
        agreement.quantize([0.0], levels)
    with pytest.raises(MeasurementError, match="rising transitions"):
        agreement.quantize([0.0], levels[:-1])


def test_wrong_arguments():
    assert agreement.main(["agreement", "only-one"]) == 2
