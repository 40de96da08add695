import numpy as np
import pytest

from quefold import LSB, MeasurementError, codes, post
from test_post import converter_table

PEAK = 1065e-9


def up_and_down(time):
    time = np.asarray(time, float)
    return np.interp(time, [0, 95e-9, 96e-9, 105e-9, PEAK, 2025e-9, 2085e-9],
                     [0, 0, 4.4 * LSB, 4.4 * LSB, 6.8 * LSB, 4.4 * LSB, 4.4 * LSB])


def with_hysteresis(gaps):
    """Codes whose transition k rises gaps[k] / 2 LSB late and falls as much early."""
    def spoil(edges, code):
        rising = edges <= PEAK + 40e-9
        level = up_and_down(edges - 20e-9)
        for k, gap in gaps.items():
            seen = np.where(rising, level - gap / 2 * LSB, level + gap / 2 * LSB)
            place = (k - 32) * LSB
            code = np.where((code == k) & (seen < place), k - 1, code)
            code = np.where((code == k - 1) & (seen >= place) & (level >= 2 * LSB), k, code)
        return code
    return spoil


def figures(tmp_path, capsys, monkeypatch, gaps):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "hysteresis.txt", up_and_down, 25e-9, clocks=105, spoil=with_hysteresis(gaps))
    assert post.main(["post", "hysteresis", str(tmp_path)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_clean_ramp(tmp_path, capsys, monkeypatch):
    printed = figures(tmp_path, capsys, monkeypatch, {})
    assert printed["transitions"] == 2
    assert printed["hysteresis_max_lsb"] < 0.06
    assert printed["t37_rise_lsb"] == pytest.approx(0, abs=0.04)


@pytest.mark.parametrize("gaps", [{37: 0.3, 38: 0.1}, {37: 0.1, 38: 0.3}])
def test_largest_gap_either_order(tmp_path, capsys, monkeypatch, gaps):
    printed = figures(tmp_path, capsys, monkeypatch, gaps)
    assert printed["hysteresis_max_lsb"] == pytest.approx(0.3, abs=0.06)


def test_gap_sign(tmp_path, capsys, monkeypatch):
    printed = figures(tmp_path, capsys, monkeypatch, {38: -0.4})
    assert printed["hysteresis_max_lsb"] == pytest.approx(0.4, abs=0.06)
    assert printed["t38_rise_lsb"] == pytest.approx(-0.2, abs=0.04)
    assert printed["t38_fall_lsb"] == pytest.approx(0.2, abs=0.04)


def test_without_its_codes_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "hysteresis.txt", up_and_down, 25e-9, clocks=105)
    (tmp_path / "hysteresis.vcd").unlink()
    assert post.main(["post", "hysteresis", str(tmp_path)]) == 1
    assert "error: hysteresis" in capsys.readouterr().err


def test_latency_from_the_marker():
    level = np.array([0, 0, 3, 3, 3]) * LSB
    output = np.array([32, 32, 32, 35, 35])
    assert codes.latency(level, output, 2 * LSB) == 1
    with pytest.raises(MeasurementError):
        codes.latency(level, np.full(5, 32), 2 * LSB)
    with pytest.raises(MeasurementError):
        codes.latency(level, np.array([32, 35, 35, 35, 35]), 2 * LSB)


def test_transition_crossed_one_way_fails():
    level = np.array([0.1, 0.5, 0.9, 0.5, 0.1]) * LSB + 5 * LSB
    with pytest.raises(MeasurementError):
        codes.up_down_transitions(level, np.array([37, 37, 38, 38, 38]))
    with pytest.raises(MeasurementError):
        codes.up_down_transitions(level, np.full(5, 37))
    with pytest.raises(MeasurementError):
        codes.up_down_transitions(level[:3], np.full(4, 37))
