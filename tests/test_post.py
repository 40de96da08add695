import numpy as np
import pytest

from quefold import LSB, codes, post
from synthetic import fine_signals, sweep


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def write_static(folder, shifts, moved):
    vd = sweep()
    for table, table_shifts in (("static", shifts), ("static_cm", moved)):
        fine = fine_signals(vd, table_shifts)
        write_table(folder / f"{table}.txt", {"vd": vd, **{f"f{j}": fine[j] for j in range(16)}})


def test_static_figures(tmp_path, capsys):
    write_static(tmp_path, {30: 0.25}, {30: 0.25, 12: -0.1})
    assert post.main(["post", "static", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t30_lsb"]) == pytest.approx(0.25, abs=1e-4)
    assert float(printed["inl_max_lsb"]) == pytest.approx(0.25, abs=1e-4)
    assert float(printed["cm_shift_lsb"]) == pytest.approx(0.1, abs=1e-4)
    assert len([name for name in printed if name.startswith("t")]) == 63


def test_static_without_its_second_sweep_fails(tmp_path, capsys):
    write_static(tmp_path, {}, {})
    (tmp_path / "static_cm.txt").unlink()
    assert post.main(["post", "static", str(tmp_path)]) == 1
    assert "static_cm.txt: no such table" in capsys.readouterr().err


def converter_table(path, vd_of_time, delay, extra=None, clocks=90, spoil=None):
    time = np.arange(0, clocks * 20e-9, 50e-12)
    edges = np.arange(0, clocks) * 20e-9
    corners = np.sort(np.concatenate([edges - 50e-12, edges + 50e-12, edges + 10e-9 - 50e-12, edges + 10e-9 + 50e-12]))
    clock = np.interp(time, corners, np.tile([0.0, 1.8, 1.8, 0.0], clocks))
    code = codes.quantize(vd_of_time(edges - delay + post.SAMPLE_AFTER_EDGE))
    if spoil:
        code = spoil(edges, code)
    columns = {"time": time, "vd": vd_of_time(time), "clk": clock}
    write_table(path, columns | (extra(time) if extra else {}))
    lines = ["$timescale 1 fs $end"] + [f"$var wire 1 {chr(33 + bit)} encoder_d{bit} $end" for bit in range(6)]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{chr(33 + bit)}" for bit in range(6)] + ["$end"]
    for edge, value in zip(edges, code):
        lines.append(f"#{round((edge + 1e-9) * 1e15)}")
        lines += [f"{(value >> bit) & 1}{chr(33 + bit)}" for bit in range(6)]
    path.with_suffix(".vcd").write_text("\n".join(lines) + "\n")


def ramp_input(time):
    return -0.55 + 1.1 * time / 1.7e-6


def test_ramp_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "ramp.txt", ramp_input, 25e-9)
    assert post.main(["post", "ramp", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["max_code_err_lsb"]) == 0
    assert float(printed["over_range_errors"]) == 0
    assert float(printed["missing_codes"]) == 0


def test_ramp_that_wraps_at_over_range(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    def wrap(edges, code):
        beyond = ramp_input(edges - 25e-9) > 0.5 + 2 * LSB
        return np.where(beyond, 0, code)

    converter_table(tmp_path / "ramp.txt", ramp_input, 25e-9, spoil=wrap)
    assert post.main(["post", "ramp", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["over_range_errors"]) >= 3
    assert float(printed["max_code_err_lsb"]) == 0


def test_sine_power(tmp_path, capsys, monkeypatch):
    def sine(time):
        return 0.5 * np.sin(2 * np.pi * 24.5e6 * time)

    def currents(time):
        return {"ivdd": np.full(len(time), -2e-3), "iref": np.full(len(time), -150e-6)}

    converter_table(tmp_path / "sine.txt", sine, 27e-9, extra=currents, clocks=110)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post", "sine", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["power_mw"]) == pytest.approx(1.8 * 2.15, rel=1e-6)
    assert float(printed["max_code_err_lsb"]) == 0
    assert float(printed["delay_ns"]) == pytest.approx(27.0, abs=0.2)


def test_unknown_bench_is_refused():
    assert post.main(["post", "noise"]) == 2


def test_converter_bench_without_its_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    converter_table(tmp_path / "ramp.txt", ramp_input, 25e-9)
    assert post.main(["post", "ramp", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
