import numpy as np
import pytest

from quefold import LSB, MeasurementError, codes, post, wakeup
from synthetic import write_table

VDD = 1.8
RELEASE = 210e-9
DELAY = 25e-9
CLOCKS = 80
EDGES = 5e-9 + np.arange(CLOCKS) * 20e-9


def sine(time):
    return 0.5 * np.sin(2 * np.pi * 3e6 * np.asarray(time))


def write_bench(folder, wrong_until, ready_from, spikes=None, release=(RELEASE,), ready=True, clocks=CLOCKS):
    """A wake-up record: codes `wrong_until` edges after the first one past the release read 3 LSB high,
    READY rises at edge index `ready_from` of those edges, and `spikes` maps such an index to an extra error."""
    edges = EDGES[:clocks]
    time = np.arange(0, edges[-1] + 15e-9, 50e-12)
    corners = np.sort(np.concatenate([edges - 50e-12, edges + 50e-12, edges + 10e-9 - 50e-12, edges + 10e-9 + 50e-12]))
    clock = np.interp(time, corners, np.tile([0.0, VDD, VDD, 0.0], clocks))
    pd = np.where(time < release[0], VDD, 0.0)
    if len(release) == 2:
        pd = np.where((time > release[0] + 40e-9) & (time < release[1]), VDD, pd)
    write_table(folder / "wakeup.txt", {"time": time, "vd": sine(time), "clk": clock, "pd": pd})

    after = np.nonzero(edges > release[-1])[0]
    code = codes.quantize(sine(edges - DELAY + post.SAMPLE_AFTER_EDGE))
    for count, index in enumerate(after):
        if count < wrong_until:
            code[index] = min(code[index] + 3, 63) if code[index] < 60 else code[index] - 3
        if spikes and count in spikes:
            code[index] = code[index] + spikes[count] if code[index] < 60 else code[index] - spikes[count]
    ready_bits = np.zeros(clocks, int)
    if ready_from < len(after):
        ready_bits[after[ready_from]:] = 1

    names = [f"encoder_d{bit}" for bit in range(6)] + (["encoder_ready"] if ready else [])
    lines = ["$timescale 1 fs $end"] + [f"$var wire 1 {chr(33 + k)} {name} $end" for k, name in enumerate(names)]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{chr(33 + k)}" for k in range(len(names))] + ["$end"]
    for edge, value, flag in zip(edges, code, ready_bits):
        lines.append(f"#{round((edge + 1e-9) * 1e15)}")
        lines += [f"{(value >> bit) & 1}{chr(33 + bit)}" for bit in range(6)]
        if ready:
            lines.append(f"{flag}{chr(33 + 6)}")
    (folder / "wakeup.vcd").write_text("\n".join(lines) + "\n")
    return edges[after]


def test_wakeup_and_ready_times(tmp_path):
    after = write_bench(tmp_path, wrong_until=12, ready_from=30)
    found = wakeup.figures(tmp_path, VDD)
    assert found["wakeup_us"] == pytest.approx((after[12] - RELEASE) * 1e6, abs=1e-4)
    assert found["ready_us"] == pytest.approx((after[30] - RELEASE) * 1e6, abs=1e-4)
    assert found["ready_early"] == 0
    assert found["ready_margin_clocks"] == 18
    assert found["late_max_code_err_lsb"] == 0
    assert found["delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.5)


def test_ready_before_the_codes_counts_each_early_sample(tmp_path):
    write_bench(tmp_path, wrong_until=20, ready_from=14)
    found = wakeup.figures(tmp_path, VDD)
    assert found["ready_early"] == 6
    assert found["ready_margin_clocks"] == -6


def test_a_late_error_moves_the_wakeup_past_it(tmp_path):
    after = write_bench(tmp_path, wrong_until=5, ready_from=40, spikes={25: 2, 30: 1})
    found = wakeup.figures(tmp_path, VDD)
    assert found["wakeup_us"] == pytest.approx((after[26] - RELEASE) * 1e6, abs=1e-4)


def test_codes_right_from_the_release(tmp_path):
    after = write_bench(tmp_path, wrong_until=0, ready_from=10)
    assert wakeup.figures(tmp_path, VDD)["wakeup_us"] == pytest.approx((after[0] - RELEASE) * 1e6, abs=1e-4)


def test_a_record_that_ends_wrong_fails(tmp_path):
    after = write_bench(tmp_path, wrong_until=5, ready_from=40, spikes={len(EDGES[EDGES > RELEASE]) - 1: 4})
    assert len(after) == len(EDGES[EDGES > RELEASE])
    with pytest.raises(MeasurementError, match="never woke"):
        wakeup.figures(tmp_path, VDD)


def test_pd_released_twice_fails(tmp_path):
    write_bench(tmp_path, wrong_until=5, ready_from=40, release=(RELEASE, RELEASE + 100e-9))
    with pytest.raises(MeasurementError, match="PD falls 2 times"):
        wakeup.figures(tmp_path, VDD)


def test_missing_ready_fails(tmp_path):
    write_bench(tmp_path, wrong_until=5, ready_from=40, ready=False)
    with pytest.raises(MeasurementError, match="encoder_ready"):
        wakeup.figures(tmp_path, VDD)


def test_ready_that_never_rises_fails(tmp_path):
    write_bench(tmp_path, wrong_until=5, ready_from=len(EDGES[EDGES > RELEASE]))
    with pytest.raises(MeasurementError, match="READY never rises"):
        wakeup.figures(tmp_path, VDD)


def test_a_record_too_short_to_fit_fails(tmp_path):
    write_bench(tmp_path, wrong_until=5, ready_from=30, clocks=60)
    with pytest.raises(MeasurementError, match="the fit needs"):
        wakeup.figures(tmp_path, VDD)


def test_garbled_table_fails(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, wrong_until=5, ready_from=40)
    text = (tmp_path / "wakeup.txt").read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    (tmp_path / "wakeup.txt").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wakeup.main(["wakeup", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, wrong_until=8, ready_from=30)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wakeup.main(["wakeup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["ready_early"]) == 0
    assert float(printed["wakeup_us"]) == pytest.approx(8 * 0.02 + (EDGES[EDGES > RELEASE][0] - RELEASE) * 1e6, abs=1e-4)
