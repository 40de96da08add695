import numpy as np
import pytest

from quefold import LSB, codes, post, spectrum
from synthetic import converter_table, fine_signals, sweep, write_table


def write_static(folder, shifts, moved, amplified=None):
    vd = sweep()
    for table, table_shifts in (("static", shifts), ("static_cm", moved)):
        fine = fine_signals(vd, table_shifts)
        write_table(folder / f"{table}.txt", {"vd": vd, **{f"f{j}": fine[j] for j in range(16)}})
    fine = 2.5 * fine_signals(vd, shifts if amplified is None else amplified)
    write_table(folder / "static_amp.txt", {"vd": vd, **{f"a{j}": fine[j] for j in range(16)}})


def test_static_figures(tmp_path, capsys):
    write_static(tmp_path, {30: 0.25}, {30: 0.25, 12: -0.1})
    assert post.main(["post", "static", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t30_lsb"]) == pytest.approx(0.25, abs=1e-4)
    assert float(printed["inl_max_lsb"]) == pytest.approx(0.25, abs=1e-4)
    assert float(printed["cm_shift_lsb"]) == pytest.approx(0.1, abs=1e-4)
    assert len([name for name in printed if name.startswith("t")]) == 63


def test_static_after_the_amplifiers(tmp_path, capsys):
    write_static(tmp_path, {}, {}, {1: 0.06, 2: -0.06, 63: 0.12})
    assert post.main(["post", "static", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["amp_first_width_err_lsb"]) == pytest.approx(0.12, abs=2e-3)
    assert float(printed["amp_last_width_err_lsb"]) == pytest.approx(0.12, abs=2e-3)
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["amp_t63_lsb"]) == pytest.approx(0.12, abs=1e-4)
    assert float(printed["amp_t02_lsb"]) == pytest.approx(-0.06, abs=1e-4)
    assert float(printed["t63_lsb"]) == pytest.approx(0, abs=1e-4)


def test_static_without_its_amplified_sweep_fails(tmp_path, capsys):
    write_static(tmp_path, {}, {})
    (tmp_path / "static_amp.txt").unlink()
    assert post.main(["post", "static", str(tmp_path)]) == 1
    assert "static_amp.txt: no such table" in capsys.readouterr().err


def test_static_without_its_second_sweep_fails(tmp_path, capsys):
    write_static(tmp_path, {}, {})
    (tmp_path / "static_cm.txt").unlink()
    assert post.main(["post", "static", str(tmp_path)]) == 1
    assert "static_cm.txt: no such table" in capsys.readouterr().err


def test_transfer_figures(tmp_path, capsys):
    vd = sweep()
    fine = fine_signals(vd, {20: -0.15, 21: 0.15})
    write_table(tmp_path / "transfer.txt", {"vd": vd, **{f"f{j}": fine[j] for j in range(16)}})
    assert post.main(["post", "transfer", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.3, abs=1e-3)
    assert float(printed["inl_max_lsb"]) == pytest.approx(0.15, abs=1e-3)
    assert "t20_lsb" not in printed


def test_transfer_with_a_garbled_row_fails(tmp_path, capsys):
    vd = sweep()
    fine = fine_signals(vd, {})
    write_table(tmp_path / "transfer.txt", {"vd": vd, **{f"f{j}": fine[j] for j in range(16)}})
    text = (tmp_path / "transfer.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "transfer.txt").write_text("\n".join(text) + "\n")
    assert post.main(["post", "transfer", str(tmp_path)]) == 1
    assert "error: transfer" in capsys.readouterr().err


def flagged_table(path, vd_of_time, delay, clocks=90, spoil=None, spoil_flag=None, wires=(*post.BITS, post.FLAG)):
    """converter_table's table, and a VCD that holds the over-range flag beside the code bits, both registered on
    the same edge."""
    converter_table(path, vd_of_time, delay, clocks=clocks)
    edges = np.arange(0, clocks) * 20e-9
    level = vd_of_time(edges - delay + post.SAMPLE_AFTER_EDGE)
    code = codes.quantize(level)
    flag = ((level >= 0.5) | (level < -0.5)).astype(int)
    if spoil:
        code = spoil(edges, code)
    if spoil_flag:
        flag = spoil_flag(edges, flag)
    values = {name: (code >> bit) & 1 for bit, name in enumerate(post.BITS)} | {post.FLAG: flag}
    symbols = {name: chr(33 + number) for number, name in enumerate(wires)}
    lines = ["$timescale 1 fs $end"] + [f"$var wire 1 {symbols[name]} {name} $end" for name in wires]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{symbols[name]}" for name in wires] + ["$end"]
    for number, edge in enumerate(edges):
        lines.append(f"#{round((edge + 1e-9) * 1e15)}")
        lines += [f"{values[name][number]}{symbols[name]}" for name in wires]
    path.with_suffix(".vcd").write_text("\n".join(lines) + "\n")


def ramp_input(time):
    return -0.55 + 1.1 * time / 1.7e-6


def bench_ramp(time):
    """The ramp bench's input: -0.55 V held for 60 ns, up to +0.55 V at 0.88 LSB a clock, and held."""
    return np.interp(time, [0, 60e-9, 1660e-9, 1760e-9], [-0.55, -0.55, 0.55, 0.55])


def test_ramp_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    flagged_table(tmp_path / "ramp.txt", ramp_input, 25e-9)
    assert post.main(["post", "ramp", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["max_code_err_lsb"]) == 0
    assert float(printed["over_range_errors"]) == 0
    assert float(printed["ovr_errors"]) == 0
    assert float(printed["missing_codes"]) == 0


def test_ramp_that_wraps_at_over_range(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    def wrap(edges, code):
        beyond = ramp_input(edges - 25e-9) > 0.5 + 2 * LSB
        return np.where(beyond, 0, code)

    flagged_table(tmp_path / "ramp.txt", ramp_input, 25e-9, spoil=wrap)
    assert post.main(["post", "ramp", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["over_range_errors"]) >= 3
    assert float(printed["max_code_err_lsb"]) == 0
    assert float(printed["ovr_errors"]) == 0


def ramp_flag(tmp_path, capsys, monkeypatch, spoil_flag):
    """ovr_errors of the bench's ramp, judged from edge 4 to 87 at -35.2 + 0.88 (k - 4) LSB, up to +35.2 LSB:
    edges 4 to 6 lie below -33 LSB, 82 to 87 above +33 LSB, and 9 to 79 within +-31 LSB."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    flagged_table(tmp_path / "ramp.txt", bench_ramp, 25e-9, clocks=88, spoil_flag=spoil_flag)
    result, printed, _ = run_post(tmp_path, capsys, "ramp")
    assert result == 0 and printed["max_code_err_lsb"] == 0
    return printed["ovr_errors"]


def level_of(edges):
    return bench_ramp(edges - 25e-9 + post.SAMPLE_AFTER_EDGE) / LSB


@pytest.mark.parametrize("spoil_flag, errors", [
    (lambda edges, flag: flag, 0),
    (lambda edges, flag: np.zeros_like(flag), 9),
    (lambda edges, flag: np.ones_like(flag), 71),
    (lambda edges, flag: (level_of(edges) > 32).astype(int), 3),
    (lambda edges, flag: (level_of(edges) < -32).astype(int), 6),
    (lambda edges, flag: (np.abs(level_of(edges)) > 31.2).astype(int), 0),
    (lambda edges, flag: (np.abs(level_of(edges)) > 32.9).astype(int), 0),
    (lambda edges, flag: (np.abs(level_of(edges)) > 30.5).astype(int), 2),
])
def test_ramp_over_range_flag(tmp_path, capsys, monkeypatch, spoil_flag, errors):
    assert ramp_flag(tmp_path, capsys, monkeypatch, spoil_flag) == errors


def test_ramp_without_its_flag_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    flagged_table(tmp_path / "ramp.txt", bench_ramp, 25e-9, clocks=88, wires=post.BITS)
    result, printed, error = run_post(tmp_path, capsys, "ramp")
    assert result == 1 and not printed
    assert "no wire encoder_ovr" in error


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
    flagged_table(tmp_path / "ramp.txt", ramp_input, 25e-9)
    assert post.main(["post", "ramp", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


SNDR_FREQUENCY = 127 / 256 * 50e6
SNDR_AMPLITUDE = 0.5 * 10 ** (-0.03 / 20)
SNDR_DELAY = 25e-9


def sndr_input(frequency=SNDR_FREQUENCY, amplitude=SNDR_AMPLITUDE):
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * time)


def sndr_instants(clocks=256):
    return np.arange(post.FILL_CLOCKS, post.FILL_CLOCKS + clocks) * 20e-9 + post.SAMPLE_AFTER_EDGE - SNDR_DELAY


def run_post(tmp_path, capsys, bench):
    result = post.main(["post", bench, str(tmp_path)])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return result, {name: float(value) for name, value in printed.items()}, captured.err


def test_sndr_of_an_ideal_converter(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "sndr.txt", sndr_input(), SNDR_DELAY, clocks=262, extra=sine_currents)
    result, printed, _ = run_post(tmp_path, capsys, "sndr")
    assert result == 0
    expected = spectrum.spectrum(codes.quantize(sndr_input()(sndr_instants())), 127)
    assert printed["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-4)
    assert printed["sfdr_db"] == pytest.approx(expected["sfdr_db"], abs=1e-4)
    assert printed["hd3_dbc"] == pytest.approx(expected["hd3_dbc"], abs=1e-4)
    assert 37.5 < printed["sndr_db"] < 38.2
    assert printed["samples"] == 256
    assert printed["delay_ns"] == pytest.approx(25.0, abs=0.2)
    errors = [name for name in printed if name.startswith("err_")]
    assert len(errors) == 16 and "err_rise_b0_lsb" in errors and "err_fall_b7_lsb" in errors
    assert all(printed[name] == 0 for name in errors)


def test_sndr_error_map_by_band_and_direction(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    def plant(edges, code):
        instants = edges + post.SAMPLE_AFTER_EDGE - SNDR_DELAY
        level = sndr_input()(instants)
        rising = np.cos(2 * np.pi * SNDR_FREQUENCY * instants) > 0
        upper = (level >= 0.125) & (level < 0.25)
        lower = (level >= -0.375) & (level < -0.25)
        return code + (rising & upper) - (~rising & lower)

    converter_table(tmp_path / "sndr.txt", sndr_input(), SNDR_DELAY, clocks=262, spoil=plant, extra=sine_currents)
    result, printed, _ = run_post(tmp_path, capsys, "sndr")
    assert result == 0
    assert printed["err_rise_b5_lsb"] == 1
    assert printed["err_fall_b1_lsb"] == -1
    assert printed["err_fall_b5_lsb"] == 0 and printed["err_rise_b1_lsb"] == 0
    assert printed["err_rise_b4_lsb"] == 0 and printed["err_fall_b2_lsb"] == 0
    assert printed["sndr_db"] < 36


def test_sndr_reads_a_third_harmonic(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    def distort(edges, code):
        phase = 2 * np.pi * SNDR_FREQUENCY * (edges + post.SAMPLE_AFTER_EDGE - SNDR_DELAY)
        return codes.quantize(SNDR_AMPLITUDE * (np.sin(phase) + 10 ** (-30 / 20) * np.sin(3 * phase)))

    converter_table(tmp_path / "sndr.txt", sndr_input(), SNDR_DELAY, clocks=262, spoil=distort, extra=sine_currents)
    result, printed, _ = run_post(tmp_path, capsys, "sndr")
    assert result == 0
    expected = spectrum.spectrum(distort(np.arange(post.FILL_CLOCKS, post.FILL_CLOCKS + 256) * 20e-9, None), 127)
    assert printed["hd3_dbc"] == pytest.approx(expected["hd3_dbc"], abs=1e-4)
    assert printed["hd3_dbc"] == pytest.approx(-30, abs=1)
    assert printed["sfdr_db"] == pytest.approx(-printed["hd3_dbc"], abs=1e-4)


@pytest.mark.parametrize("frequency", [SNDR_FREQUENCY * (1 + 1e-4), SNDR_FREQUENCY * (1 - 1e-4), 126 / 256 * 50e6])
def test_sndr_input_off_the_record_frequency_fails(tmp_path, capsys, monkeypatch, frequency):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "sndr.txt", sndr_input(frequency), SNDR_DELAY, clocks=262, extra=sine_currents)
    result, printed, error = run_post(tmp_path, capsys, "sndr")
    assert result == 1 and not printed
    assert "not coherent" in error


def test_sndr_record_too_short_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "sndr.txt", sndr_input(), SNDR_DELAY, clocks=259, extra=sine_currents)
    result, _, error = run_post(tmp_path, capsys, "sndr")
    assert result == 1
    assert "needs 256" in error


def test_sndr_input_short_of_full_scale_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "sndr.txt", sndr_input(amplitude=0.3), SNDR_DELAY, clocks=262, extra=sine_currents)
    result, _, error = run_post(tmp_path, capsys, "sndr")
    assert result == 1
    assert "no sample in band 0" in error


def test_sndr_power_of_its_own_record(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")

    def currents(time):
        return {"ivdd": np.full(len(time), -3e-3), "iref": np.full(len(time), -120e-6)}

    converter_table(tmp_path / "sndr.txt", sndr_input(), SNDR_DELAY, clocks=262, extra=currents)
    result, printed, _ = run_post(tmp_path, capsys, "sndr")
    assert result == 0
    assert printed["power_mw"] == pytest.approx(1.71 * 3.12, rel=1e-6)
    assert printed["ladder_ua"] == pytest.approx(120, rel=1e-6)


def test_sndr_without_its_currents_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "sndr.txt", sndr_input(), SNDR_DELAY, clocks=262)
    result, _, error = run_post(tmp_path, capsys, "sndr")
    assert result == 1 and "no column ivdd" in error


def test_sndr_missing_or_garbled_input_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "sndr.txt", sndr_input(), SNDR_DELAY, clocks=262, extra=sine_currents)
    table = tmp_path / "sndr.txt"
    lines = table.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    result, _, error = run_post(tmp_path, capsys, "sndr")
    assert result == 1 and "not a number" in error

    lines[5000] = " ".join(lines[5000].split()[:2])
    table.write_text("\n".join(lines) + "\n")
    result, _, error = run_post(tmp_path, capsys, "sndr")
    assert result == 1 and "values where the header names 5" in error

    table.unlink()
    result, _, error = run_post(tmp_path, capsys, "sndr")
    assert result == 1 and "no such table" in error


def sine_input(frequency=24.5e6):
    return lambda time: 0.5 * np.sin(2 * np.pi * frequency * time)


def sine_currents(time):
    return {"ivdd": np.full(len(time), -2e-3), "iref": np.full(len(time), -150e-6)}


def test_sine_spectrum_against_its_ideal_quantizer(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    instants = np.arange(post.FILL_CLOCKS, post.FILL_CLOCKS + 100) * 20e-9 + post.SAMPLE_AFTER_EDGE - 27e-9
    ideal = codes.quantize(sine_input()(instants))
    def plant(edges, code):
        level = sine_input()(edges + post.SAMPLE_AFTER_EDGE - 27e-9)
        return code + ((level > 0.25) & (level < 0.4))

    converter_table(tmp_path / "sine.txt", sine_input(), 27e-9, extra=sine_currents, clocks=110, spoil=plant)
    result, printed, _ = run_post(tmp_path, capsys, "sine")
    assert result == 0
    planted = ideal + ((sine_input()(instants) > 0.25) & (sine_input()(instants) < 0.4))
    for name in ("sndr_db", "sfdr_db", "hd3_dbc"):
        assert printed[name] == pytest.approx(spectrum.spectrum(planted, 49)[name], abs=1e-4)
        assert printed[f"ideal_{name}"] == pytest.approx(spectrum.spectrum(ideal, 49)[name], abs=1e-4)
    assert printed["ideal_sndr_db"] > printed["sndr_db"] + 3
    assert printed["samples"] == 106


def test_sine_input_off_its_frequency_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    converter_table(tmp_path / "sine.txt", sine_input(24.5e6 * (1 + 1e-4)), 27e-9, extra=sine_currents, clocks=110)
    result, _, error = run_post(tmp_path, capsys, "sine")
    assert result == 1
    assert "not coherent" in error
