import numpy as np
import pytest

from quefold import LSB, codes, post
from test_post import flagged_table, run_post

FREQUENCY = 150e6 / 53
DELAY = 27e-9
CLOCKS = 55

# judged edges 4 to 54; returns from above at 8, 26 and 44, from below at 17, 35 and 53
FIRST_UPPER = [8, 26, 44]
FIRST_LOWER = [17, 35, 53]


def overload_input(amplitude=0.75, offset=0.0):
    return lambda time: offset + amplitude * np.sin(2 * np.pi * FREQUENCY * np.asarray(time))


def level_of(edges):
    return overload_input()(edges - DELAY + post.SAMPLE_AFTER_EDGE)


def figures(tmp_path, capsys, monkeypatch, vd_of_time=overload_input(), **options):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    flagged_table(tmp_path / "overload.txt", vd_of_time, DELAY, clocks=CLOCKS, **options)
    return run_post(tmp_path, capsys, "overload")


def shifted(changes):
    def spoil(edges, code):
        code = code.copy()
        for edge, change in changes.items():
            code[edge] += change
        return code
    return spoil


def test_ideal_converter(tmp_path, capsys, monkeypatch):
    result, printed, _ = figures(tmp_path, capsys, monkeypatch)
    assert result == 0
    assert printed["delay_ns"] == pytest.approx(27, abs=0.3)
    assert printed["returns_upper"] == 3 and printed["returns_lower"] == 3
    assert printed["samples"] == 51
    for name in ("max_code_err_lsb", "over_range_errors", "ovr_errors", "recovery_first_lsb", "recovery_second_lsb"):
        assert printed[name] == 0


@pytest.mark.parametrize("changes, first, second", [
    ({8: -2}, 2, 0),
    ({9: -2}, 0, 2),
    ({18: 3}, 0, 3),
    ({8: -1, 17: 3}, 3, 0),
    ({8: -3, 17: 1}, 3, 0),
    ({27: 1, 54: -4}, 0, 4),
    ({27: -4, 54: 1}, 0, 4),
    ({26: -2, 44: -1, 36: 3}, 2, 3),
])
def test_recovery_of_each_sample(tmp_path, capsys, monkeypatch, changes, first, second):
    result, printed, _ = figures(tmp_path, capsys, monkeypatch, spoil=shifted(changes))
    assert result == 0
    assert printed["recovery_first_lsb"] == first
    assert printed["recovery_second_lsb"] == second
    assert printed["max_code_err_lsb"] == max(abs(change) for change in changes.values())
    assert printed["delay_ns"] == pytest.approx(27, abs=0.3)


def test_slow_recovery_is_not_taken_for_latency(tmp_path, capsys, monkeypatch):
    recovering = np.array(FIRST_UPPER + FIRST_LOWER)
    late = codes.quantize(level_of(recovering * 20e-9 - 6e-9))
    error = np.abs(late - codes.quantize(level_of(recovering * 20e-9)))
    late_second = codes.quantize(level_of((recovering + 1) * 20e-9 - 6e-9))
    error_second = np.abs(late_second - codes.quantize(level_of((recovering + 1) * 20e-9)))

    def lag(edges, code):
        code = code.copy()
        code[recovering], code[recovering + 1] = late, late_second
        return code

    result, printed, _ = figures(tmp_path, capsys, monkeypatch, spoil=lag)
    assert result == 0
    assert printed["delay_ns"] == pytest.approx(27, abs=0.3)
    assert printed["recovery_first_lsb"] == error.max() >= 3
    assert printed["recovery_second_lsb"] == error_second.max() >= 3


def test_code_short_of_the_clamp_at_the_peak(tmp_path, capsys, monkeypatch):
    result, printed, _ = figures(tmp_path, capsys, monkeypatch, spoil=shifted({6: -1, 14: 1}))
    assert result == 0
    assert printed["over_range_errors"] == 2
    assert printed["max_code_err_lsb"] == 0 and printed["recovery_first_lsb"] == 0


@pytest.mark.parametrize("spoil_flag, errors", [
    (lambda edges, flag: np.zeros_like(flag), 27),
    (lambda edges, flag: np.ones_like(flag), 22),
    (lambda edges, flag: (level_of(edges) > 0).astype(int) * flag, 13),
    (lambda edges, flag: (level_of(edges) < 0).astype(int) * flag, 14),
    (lambda edges, flag: (np.abs(level_of(edges)) > 31.5 * LSB).astype(int), 0),
    (lambda edges, flag: (np.abs(level_of(edges)) > 32.7 * LSB).astype(int), 0),
    (lambda edges, flag: (np.abs(level_of(edges)) > 34.4 * LSB).astype(int), 1),
])
def test_over_range_flag(tmp_path, capsys, monkeypatch, spoil_flag, errors):
    result, printed, _ = figures(tmp_path, capsys, monkeypatch, spoil_flag=spoil_flag)
    assert result == 0
    assert printed["ovr_errors"] == errors


def test_flag_one_clock_late(tmp_path, capsys, monkeypatch):
    """Wrong on the six first samples after a return and on five entries into overload (edge 4 after edge 3
    in range, 21, 30, 39 and 48); edge 13 follows edge 12 at -32.2 LSB, already flagged."""
    result, printed, _ = figures(tmp_path, capsys, monkeypatch, spoil_flag=lambda edges, flag: np.roll(flag, 1))
    assert result == 0
    assert printed["ovr_errors"] == 11


@pytest.mark.parametrize("vd_of_time, missing", [
    (overload_input(offset=0.4), "from below"),
    (overload_input(offset=-0.4), "from above"),
    (overload_input(amplitude=0.4), "from above or below"),
])
def test_record_without_a_return_at_one_end_fails(tmp_path, capsys, monkeypatch, vd_of_time, missing):
    result, printed, error = figures(tmp_path, capsys, monkeypatch, vd_of_time=vd_of_time)
    assert result == 1 and not printed
    assert f"no return into range {missing} full scale" in error


def test_missing_flag_fails(tmp_path, capsys, monkeypatch):
    result, printed, error = figures(tmp_path, capsys, monkeypatch, wires=post.BITS)
    assert result == 1 and not printed
    assert "no wire encoder_ovr" in error


def test_unknown_flag_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    flagged_table(tmp_path / "overload.txt", overload_input(), DELAY, clocks=CLOCKS)
    vcd = tmp_path / "overload.vcd"
    symbol = chr(33 + len(post.BITS))
    lines = vcd.read_text().splitlines()
    place = lines.index(f"#{round((20 * 20e-9 + 1e-9) * 1e15)}")
    lines[place + 1 + len(post.BITS)] = f"x{symbol}"
    vcd.write_text("\n".join(lines) + "\n")
    result, printed, error = run_post(tmp_path, capsys, "overload")
    assert result == 1 and not printed
    assert "output bit 0 is unknown" in error


def test_missing_or_garbled_table_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    flagged_table(tmp_path / "overload.txt", overload_input(), DELAY, clocks=CLOCKS)
    table = tmp_path / "overload.txt"
    lines = table.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    result, _, error = run_post(tmp_path, capsys, "overload")
    assert result == 1 and "not a number" in error

    table.unlink()
    result, _, error = run_post(tmp_path, capsys, "overload")
    assert result == 1 and "no such table" in error
