import numpy as np
import pytest

from quefold import MeasurementError, diagnosis
from synthetic import fine_signals, sweep, write_table


def write_levels(folder, ring=None, amplified=None):
    folder.mkdir()
    vd = sweep()
    fine = fine_signals(vd, ring)
    write_table(folder / "static.txt", {"vd": vd, **{f"f{j}": fine[j] for j in range(16)}})
    fine = 2.5 * fine_signals(vd, amplified)
    write_table(folder / "static_amp.txt", {"vd": vd, **{f"a{j}": fine[j] for j in range(16)}})
    return folder


def test_shifts_split_between_ends_and_middle(tmp_path):
    nominal = write_levels(tmp_path / "nominal")
    seed = write_levels(tmp_path / "seed_1", ring={1: 0.2}, amplified={1: 0.5, 30: -0.3})
    found = diagnosis.figures(nominal, [seed])
    assert found["seed_1_ring_ends_rms_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert found["seed_1_amplified_ends_rms_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert found["seed_1_stages_ends_rms_lsb"] == pytest.approx(0.15, abs=1e-6)
    assert found["seed_1_ring_middle_rms_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["seed_1_amplified_middle_rms_lsb"] == pytest.approx(0.3 / np.sqrt(55), abs=1e-6)
    assert found["seed_1_stages_middle_rms_lsb"] == pytest.approx(0.3 / np.sqrt(55), abs=1e-6)


def test_pooled_over_seeds_in_either_order(tmp_path):
    nominal = write_levels(tmp_path / "nominal")
    first = write_levels(tmp_path / "first", amplified={63: 0.4})
    second = write_levels(tmp_path / "second", amplified={62: -0.2, 2: 0.2})
    found = diagnosis.figures(nominal, [first, second])
    swapped = diagnosis.figures(nominal, [second, first])
    expected = np.sqrt((0.16 + 0.04 + 0.04) / 8)
    assert found["all_amplified_ends_rms_lsb"] == pytest.approx(expected, abs=1e-6)
    assert swapped["all_amplified_ends_rms_lsb"] == pytest.approx(expected, abs=1e-6)
    assert found["first_amplified_ends_rms_lsb"] == pytest.approx(0.2, abs=1e-6)


def test_missing_table_or_seed_fails(tmp_path, capsys):
    nominal = write_levels(tmp_path / "nominal")
    seed = write_levels(tmp_path / "seed")
    (seed / "static_amp.txt").unlink()
    with pytest.raises(MeasurementError, match="no such table"):
        diagnosis.figures(nominal, [seed])
    with pytest.raises(MeasurementError, match="no seed"):
        diagnosis.figures(nominal, [])
    assert diagnosis.main(["diagnosis", str(nominal), str(seed)]) == 1
    assert diagnosis.main(["diagnosis", str(nominal)]) == 2
