import numpy as np
import pytest

from quefold import MeasurementError, model, model_sine, post
from test_post import converter_table


def sine(time):
    return 0.5 * 10 ** (-0.2 / 20) * np.sin(2 * np.pi * 24.5e6 * time)


def write_runs(folder, spoil=None):
    model_folder, sine_folder = folder / "model", folder / "sine"
    model_folder.mkdir()
    sine_folder.mkdir()
    p = model.ideal_parameters()
    model.save(p, model_folder / "parameters.json")
    model.save(p, model_folder / "parameters_drawn.json")
    currents = lambda time: {"ivdd": np.full(len(time), -2e-3), "iref": np.full(len(time), -150e-6)}
    converter_table(sine_folder / "sine.txt", sine, 27e-9, extra=currents, clocks=110, spoil=spoil)
    (sine_folder / "run.sp").write_text("sine\n.param vdd=1.8\n")
    return model_folder, sine_folder


def test_ideal_model_reads_the_codes_of_an_ideal_converter(tmp_path):
    model_folder, sine_folder = write_runs(tmp_path)
    figures, output, predicted = model_sine.compare(model_folder, sine_folder, 1.8)
    assert figures["samples"] == len(output) and figures["delay_ns"] == pytest.approx(27.0, abs=0.2)
    assert figures["differing"] == 0 and figures["largest_difference"] == 0


def test_one_wrong_transistor_code_is_counted_with_its_size(tmp_path):
    spoiled = []

    def spoil(edges, code):
        code = code.copy()
        spoiled.append(10 + np.nonzero(np.abs(code[10:] - 32) < 8)[0][0])
        code[spoiled[0]] += 6
        return code

    model_folder, sine_folder = write_runs(tmp_path, spoil)
    figures, output, predicted = model_sine.compare(model_folder, sine_folder, 1.8, delay_ns=27.0)
    assert figures["differing"] == 1 and figures["largest_difference"] == 6
    assert output[spoiled[0] - post.FILL_CLOCKS] - predicted[spoiled[0] - post.FILL_CLOCKS] == 6


def test_a_run_without_its_supply_or_parameters_fails(tmp_path):
    model_folder, sine_folder = write_runs(tmp_path)
    (sine_folder / "run.sp").write_text("sine\n")
    with pytest.raises(MeasurementError, match="vdd"):
        post.supply(sine_folder)
    (model_folder / "parameters_drawn.json").unlink()
    with pytest.raises(MeasurementError, match="parameters_drawn"):
        model_sine.compare(model_folder, sine_folder, 1.8)
