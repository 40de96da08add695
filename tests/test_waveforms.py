import numpy as np
import pytest

from quefold import MeasurementError, waveforms


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path / "t.txt", " time  vd  clk\n 0 1 2\n 1 3 4\n 2 5 6\n")
    table = waveforms.read_table(path, ["vd", "time"])
    assert list(table["vd"]) == [1, 3, 5]
    assert list(table["time"]) == [0, 1, 2]


@pytest.mark.parametrize("text, message", [
    ("time vd\n0 1\n1 x\n2 3\n", "not a number"),
    ("time vd\n0 1\n1\n2 3\n", "1 values"),
    ("time vd\n0 1\n", "fewer than 2"),
    ("time vd\n0 1\n1 nan\n2 3\n", "not finite"),
    ("time vx\n0 1\n1 2\n2 3\n", "no column vd"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        waveforms.read_table(write(tmp_path / "t.txt", text), ["vd"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such table"):
        waveforms.read_table(tmp_path / "none.txt", ["vd"])


def test_average_over_uneven_steps():
    time = np.array([0.0, 0.1, 0.5, 1.0, 2.0])
    assert waveforms.average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert waveforms.average(time, 2 * time, 0.5, 2.0) == pytest.approx(2.5)
    square = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    assert waveforms.average(np.array([0, 1, 1.000001, 2, 4.0]), square, 0.0, 2.0) == pytest.approx(0.5, abs=1e-5)


def test_average_window_must_lie_inside():
    with pytest.raises(MeasurementError, match="outside"):
        waveforms.average([0.0, 1.0], [1.0, 1.0], 0.0, 2.0)
    with pytest.raises(MeasurementError, match="empty"):
        waveforms.average([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)


VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! a $end
$var wire 1 " b $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#2000000
1!
1"
#5000000
0"
"""


def test_reads_vcd_changes(tmp_path):
    changes = waveforms.read_vcd(write(tmp_path / "t.vcd", VCD), ["b", "a"])
    assert list(changes["a"][0]) == pytest.approx([0.0, 2e-9])
    assert list(changes["a"][1]) == [0, 1]
    assert list(changes["b"][1]) == [-1, 1, 0]
    assert list(changes["b"][0]) == pytest.approx([0.0, 2e-9, 5e-9])


@pytest.mark.parametrize("text, message", [
    (VCD.replace("1 fs", "1 furlong"), "timescale"),
    (VCD.replace("$enddefinitions $end", ""), "end of definitions"),
    (VCD.replace("#5000000", "#5e6"), "bad time"),
    (VCD.replace('0"\n', '7"\n'), "not a value change"),
    (VCD.replace('$var wire 1 " b $end', '$var wire 4 " b $end'), "single bit"),
])
def test_garbled_vcd_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        waveforms.read_vcd(write(tmp_path / "t.vcd", text), ["a"])


def test_vcd_without_a_wire_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no wire c"):
        waveforms.read_vcd(write(tmp_path / "t.vcd", VCD), ["a", "c"])
    with pytest.raises(MeasurementError, match="no such VCD"):
        waveforms.read_vcd(tmp_path / "none.vcd", ["a"])
