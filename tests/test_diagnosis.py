import numpy as np
import pytest

from quefold import LSB, MeasurementError, diagnosis, transitions
from synthetic import fine_signals, sweep


def table(tmp_path, rows, name="offsets.txt"):
    path = tmp_path / name
    path.write_text("# comparator total_mv amplifier_mv latch_mv\n" + "\n".join(rows) + "\n")
    return path


def offsets_rows(totals):
    return [f"{j} {total} {total / 4} {total * 3 / 4}" for j, total in enumerate(totals)]


def test_a_shifted_sweep_reads_its_shift():
    vd = sweep()
    reference = transitions.transitions(vd, fine_signals(vd))
    moved = transitions.transitions(vd, fine_signals(vd, {10: 0.25, 40: -0.5}))
    shifts = diagnosis.shifts_lsb(reference, moved)
    assert shifts[9] == pytest.approx(0.25, abs=1e-6)
    assert shifts[39] == pytest.approx(-0.5, abs=1e-6)
    assert np.max(np.abs(np.delete(shifts, [9, 39]))) < 1e-6


def test_comparator_offset_moves_rising_and_falling_crossings_apart():
    vd = sweep(0.5e-3)
    fine = fine_signals(vd)
    levels = transitions.transitions(vd, fine)
    offsets = np.zeros(16)
    offsets[0] = 0.1
    moves = diagnosis.comparator_shifts_lsb(vd, fine, levels, offsets)
    # the synthetic signals rise one volt per LSB, so 0.1 V moves a crossing by 0.1 LSB
    assert moves[4 - 1] == pytest.approx(0.1, rel=1e-3)
    assert moves[20 - 1] == pytest.approx(-0.1, rel=1e-3)
    assert moves[36 - 1] == pytest.approx(0.1, rel=1e-3)
    doubled = diagnosis.comparator_shifts_lsb(vd, fine, levels, 2 * offsets)
    assert doubled[4 - 1] == pytest.approx(0.2, rel=1e-3)
    assert np.count_nonzero(np.abs(moves) > 1e-9) == 4


def test_offsets_table_reads_millivolts(tmp_path):
    totals = [0.5 * j - 4 for j in range(16)]
    found = diagnosis.read_offsets(table(tmp_path, offsets_rows(totals)))
    assert found.shape == (16, 3)
    assert found[:, 0] == pytest.approx(np.array(totals) * 1e-3)
    assert found[:, 1] == pytest.approx(np.array(totals) * 0.25e-3)


@pytest.mark.parametrize("rows", [
    offsets_rows([1.0] * 15),
    offsets_rows([1.0] * 15) + ["3 1.0 0 1.0"],
    offsets_rows([1.0] * 15) + ["15 1.0 0"],
    offsets_rows([1.0] * 15) + ["15 one 0 1.0"],
    offsets_rows([1.0] * 15) + ["16 1.0 0 1.0"],
])
def test_garbled_offsets_table_fails(tmp_path, rows):
    with pytest.raises(MeasurementError):
        diagnosis.read_offsets(table(tmp_path, rows))


def test_wrong_counts_fail():
    vd = sweep()
    fine = fine_signals(vd)
    levels = transitions.transitions(vd, fine)
    with pytest.raises(MeasurementError):
        diagnosis.comparator_shifts_lsb(vd, fine, levels, np.zeros(15))
    with pytest.raises(MeasurementError):
        diagnosis.shifts_lsb(levels, levels[:-1])


def test_folders_without_tables_fail(tmp_path):
    assert diagnosis.main(["diagnosis", str(tmp_path), str(tmp_path)]) == 1
    assert diagnosis.main(["diagnosis"]) == 2


def test_folders_give_block_and_comparator_figures(tmp_path, capsys):
    vd = sweep(0.5e-3)
    for name, shifts in (("reference", None), ("drawn", {10: 0.2, 11: -0.2})):
        (tmp_path / name).mkdir()
        fine = fine_signals(vd, shifts)
        columns = {"vd": vd, **{f"f{j}": fine[j] for j in range(16)}}
        rows = np.column_stack(list(columns.values()))
        text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
        (tmp_path / name / "transfer.txt").write_text(text + "\n")
    offsets = table(tmp_path, offsets_rows([0.0] * 16))
    assert diagnosis.main(["diagnosis", str(tmp_path / "reference"), str(tmp_path / "drawn"), str(offsets)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["shift_rms_lsb"]) == pytest.approx(0.2 * np.sqrt(2 / 63), rel=1e-4)
    assert float(printed["shift_max_lsb"]) == pytest.approx(0.2, rel=1e-4)
    assert float(printed["comparator_shift_rms_lsb"]) == 0
