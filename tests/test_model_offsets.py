import numpy as np
import pytest

from quefold import MeasurementError, codes, model, model_offsets, spectrum

TOTAL = np.round(np.linspace(-3.0, 4.5, 16), 3)
AMPLIFIER = np.round(0.6 * TOTAL, 3)
LATCH = np.round(TOTAL - AMPLIFIER, 3)


def table(order=range(16), total=TOTAL, header="comparator total_mv amplifier_mv latch_mv"):
    lines = ["# offsets at the ring, slow_cold seed 4", header]
    lines += [f"{index} {total[index]:.3f} {AMPLIFIER[index]:.3f} {LATCH[index]:.3f}" for index in order]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def ideal():
    return model.ideal_parameters()


def test_rows_in_any_order_come_back_by_comparator(tmp_path):
    path = tmp_path / "offsets.txt"
    path.write_text(table(order=[5, 0, 15, 3, 1, 2, 4, 6, 7, 8, 9, 10, 11, 12, 13, 14]))
    found = model_offsets.read_offsets(path)
    np.testing.assert_allclose(found["total"], TOTAL)
    np.testing.assert_allclose(found["amplifier"], AMPLIFIER)
    np.testing.assert_allclose(found["latch"], LATCH)
    assert found["total"][0] == pytest.approx(-3.0) and found["total"][15] == pytest.approx(4.5)


def test_markdown_table_reads_the_same(tmp_path):
    lines = ["| comparator | total (mV) | amplifier (mV) | latch (mV) |", "|---|---|---|---|"]
    lines += [f"| {index} | {TOTAL[index]} | {AMPLIFIER[index]} | {LATCH[index]} |" for index in range(16)]
    path = tmp_path / "offsets.md"
    path.write_text("\n".join(lines) + "\n")
    np.testing.assert_allclose(model_offsets.read_offsets(path)["total"], TOTAL)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\n7 ", "\n# 7 ", 1), "comparator 7"),
    (lambda text: text.replace("\n7 ", "\n6 ", 1), "appears twice"),
    (lambda text: text.replace("\n16 ", "\n16 ", 1) + "16 0 0 0\n", "not one of"),
    (lambda text: text + "3 1.0 0.5\n", "3 columns"),
    (lambda text: text.replace("\n9 ", "\n9 x", 1), "not a row of numbers"),
    (lambda text: text.replace(f"\n4 {TOTAL[4]:.3f} ", f"\n4 {-TOTAL[4]:.3f} ", 1), "plus the latch"),
    (lambda text: text.replace(f"\n2 {TOTAL[2]:.3f} ", "\n2 nan ", 1), "not a row of numbers"),
    (lambda text: "", "no row"),
])
def test_garbled_or_missing_rows_fail(tmp_path, change, message):
    path = tmp_path / "offsets.txt"
    path.write_text(change(table()))
    with pytest.raises(MeasurementError, match=message):
        model_offsets.read_offsets(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model_offsets.read_offsets(tmp_path / "absent.txt")


def test_offsets_in_mv_reach_their_own_comparator(ideal):
    offsets = np.zeros(16)
    offsets[9] = 5.0
    expected = model.with_changes(ideal, comparator_offset=offsets * 1e-3)
    levels, slopes = model.transitions(expected)
    signal, instants = model.sine(samples=256, cycles=127)
    direct = spectrum.spectrum(model.codes(levels, slopes, expected, signal, instants), 127)["sndr_db"]
    assert model_offsets.sndr_with_offsets(ideal, offsets) == pytest.approx(direct, abs=1e-9)
    reversed_order = model_offsets.sndr_with_offsets(ideal, offsets[::-1])
    doubled = model_offsets.sndr_with_offsets(ideal, 2 * offsets)
    assert reversed_order != pytest.approx(direct, abs=1e-6) and doubled < direct - 1


def test_no_offsets_give_the_quantizer(ideal):
    signal, instants = model.sine(samples=256, cycles=127)
    quantizer = spectrum.spectrum(codes.quantize(signal(instants)), 127)["sndr_db"]
    assert model_offsets.sndr_with_offsets(ideal, np.zeros(16)) == pytest.approx(quantizer, abs=0.02)


def test_command_prints_the_sndr(tmp_path, ideal, capsys):
    folder = tmp_path / "model"
    folder.mkdir()
    model.save(ideal, folder / "parameters.json")
    model.save(ideal, folder / "parameters_drawn.json")
    path = tmp_path / "offsets.txt"
    path.write_text(table())
    assert model_offsets.main(["model_offsets", str(folder), str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(model_offsets.sndr_with_offsets(ideal, TOTAL), abs=1e-4)
    assert float(printed["sndr_no_offsets_db"]) > float(printed["sndr_db"])
    assert model_offsets.main(["model_offsets", str(tmp_path / "absent"), str(path)]) == 1
