import numpy as np
import pytest

from quefold import LSB, MeasurementError, array, transitions
from synthetic import sweep

LINEAR_RANGE = 0.04


def outputs(vd, shifts=None, lsb=LSB):
    """tanh outputs that cross zero at k LSB of the given size from t_32, plus `shifts` (k: LSB)."""
    shifts = shifts or {}
    return np.array([np.tanh((vd - ((k - 32) + shifts.get(k, 0.0)) * lsb) / LINEAR_RANGE) for k in array.STEPS])


def write_table(path, vd, rows):
    names = ["vd", *array.OUTPUTS]
    values = np.column_stack([vd, *rows])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in values) + "\n")


def test_ideal_outputs_cross_on_the_line():
    vd = sweep()
    places = array.crossings(vd, outputs(vd))
    assert np.allclose(places, transitions.ideal(array.STEPS), atol=1e-4 * LSB)
    figures = array.figures(vd, outputs(vd))
    assert figures["inl_max_lsb"] < 1e-3
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-4)


def test_one_shifted_crossing_has_its_size_and_sign():
    vd = sweep()
    figures = array.figures(vd, outputs(vd, {20: 0.3}))
    assert figures["inl_max_lsb"] == pytest.approx(0.3, abs=2e-3)
    assert figures["t20_err_lsb"] == pytest.approx(0.3, abs=2e-3)
    assert figures["t24_err_lsb"] == pytest.approx(0.0, abs=2e-3)
    assert array.figures(vd, outputs(vd, {20: -0.3}))["t20_err_lsb"] == pytest.approx(-0.3, abs=2e-3)


def test_the_dummy_is_judged_against_the_line():
    vd = sweep()
    figures = array.figures(vd, outputs(vd, {0: -0.5}))
    assert figures["t00_err_lsb"] == pytest.approx(-0.5, abs=2e-3)
    assert figures["inl_max_lsb"] == pytest.approx(0.5, abs=2e-3)


def test_the_line_takes_its_lsb_from_t04_and_t60():
    vd = sweep()
    figures = array.figures(vd, outputs(vd, lsb=1.1 * LSB))
    assert figures["inl_max_lsb"] < 1e-3
    assert figures["lsb_mv"] == pytest.approx(1.1 * LSB * 1e3, rel=1e-3)
    figures = array.figures(vd, outputs(vd, {4: 0.56, 60: 0.56}))
    assert figures["t32_err_lsb"] == pytest.approx(-0.56, abs=2e-3)
    assert figures["t64_err_lsb"] == pytest.approx(-0.56, abs=2e-3)


@pytest.mark.parametrize("shifts", [{12: 0.2, 48: -0.4}, {12: -0.4, 48: 0.2}])
def test_worst_is_picked_in_either_order(shifts):
    vd = sweep()
    assert array.figures(vd, outputs(vd, shifts))["inl_max_lsb"] == pytest.approx(0.4, abs=2e-3)


def test_an_output_of_the_wrong_sign_fails():
    vd = sweep()
    rows = outputs(vd)
    rows[5] = -rows[5]
    with pytest.raises(MeasurementError, match="out4"):
        array.crossings(vd, rows)


def test_an_output_that_never_crosses_fails():
    vd = sweep()
    rows = outputs(vd)
    rows[0] = np.abs(rows[0]) + 0.01
    with pytest.raises(MeasurementError, match="dummy"):
        array.crossings(vd, rows)


def test_sixteen_outputs_fail():
    vd = sweep()
    with pytest.raises(MeasurementError, match="17 outputs"):
        array.crossings(vd, outputs(vd)[1:])


def test_main_prints_the_figures(tmp_path, capsys):
    vd = sweep()
    write_table(tmp_path / "array.txt", vd, outputs(vd, {36: 0.25}))
    assert array.main(["array", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["inl_max_lsb"]) == pytest.approx(0.25, abs=2e-3)
    assert len(printed) == 19


def test_main_fails_without_its_table(tmp_path, capsys):
    assert array.main(["array", str(tmp_path)]) == 1
    assert "array.txt: no such table" in capsys.readouterr().err


def test_main_fails_on_a_garbled_table(tmp_path, capsys):
    vd = sweep()
    write_table(tmp_path / "array.txt", vd, outputs(vd))
    text = (tmp_path / "array.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "array.txt").write_text("\n".join(text) + "\n")
    assert array.main(["array", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_fails_on_a_missing_column(tmp_path, capsys):
    vd = sweep()
    rows = outputs(vd)
    (tmp_path / "array.txt").write_text("vd " + " ".join(array.OUTPUTS[:-1]) + "\n"
                                        + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in np.column_stack([vd, *rows[:-1]])) + "\n")
    assert array.main(["array", str(tmp_path)]) == 1
    assert "no column out15" in capsys.readouterr().err
