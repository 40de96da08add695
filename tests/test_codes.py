import numpy as np
import pytest

from quefold import LSB, MeasurementError, codes

DELAYS = np.arange(15e-9, 35e-9, 10e-12)


def test_quantizer_edges():
    assert list(codes.quantize([0.0, -1e-9, LSB, -0.5, 0.5 - 1e-9, 0.6, -0.6])) == [32, 31, 33, 0, 63, 63, 0]
    assert codes.quantize(-0.5 + 10.5 * LSB) == 10


def sine_case(delay=27e-9, frequency=24.5e6, amplitude=0.5):
    time = np.linspace(0, 2.2e-6, 44001)
    vd = amplitude * np.sin(2 * np.pi * frequency * time)
    at = np.arange(60e-9, 2.1e-6, 20e-9)
    return time, vd, at, codes.quantize(np.interp(at - delay, time, vd))


def test_fitted_delay_finds_the_true_one():
    time, vd, at, output = sine_case()
    figures = codes.fitted_error(at, output, time, vd, DELAYS)
    assert figures["max_code_err_lsb"] == 0
    assert abs(figures["delay_ns"] - 27.0) < 0.2


def test_code_error_has_its_size():
    time, vd, at, output = sine_case()
    peak = int(np.argmax(np.interp(at - 27e-9, time, vd)))
    output[peak] -= 3
    assert codes.fitted_error(at, output, time, vd, DELAYS)["max_code_err_lsb"] == 3
    output[peak] += 5
    assert codes.fitted_error(at, output, time, vd, DELAYS)["max_code_err_lsb"] == 2


def test_largest_error_in_either_order():
    time, vd, at, output = sine_case()
    first = output.copy()
    level = np.interp(at - 27e-9, time, vd)
    low, high = int(np.argmin(level)), int(np.argmax(level))
    first[[low, high]] += [1, -3]
    second = output.copy()
    second[[low, high]] += [3, -1]
    for case in (first, second):
        assert codes.fitted_error(at, case, time, vd, DELAYS)["max_code_err_lsb"] == 3


def test_wrong_delay_sign_would_show():
    time, vd, at, _ = sine_case()
    early = codes.quantize(np.interp(at + 27e-9, time, vd))
    assert codes.fitted_error(at, early, time, vd, DELAYS)["max_code_err_lsb"] > 5


def test_over_range_and_missing_codes():
    level = np.array([0.55, 0.52, -0.53, -0.51, 0.1])
    assert codes.over_range_errors([63, 0, 0, 0, 38], level) == 1
    assert codes.over_range_errors([63, 63, 63, 0, 38], level) == 1
    assert codes.over_range_errors([63, 63, 0, 0, 1], level) == 0
    assert codes.missing_codes(list(range(64))) == []
    assert codes.missing_codes([c for c in range(64) if c not in (5, 62)]) == [5, 62]


def test_reading_bits():
    times = np.array([0.0, 1.0, 2.0])
    bits = [(times, np.array([1, 1, 0])), (times, np.array([0, 1, 1]))] + [(np.array([0.0]), np.array([0]))] * 4
    assert list(codes.read_codes(bits, [0.0, 1.5, 2.0])) == [1, 3, 2]
    assert list(codes.read_codes(bits[::-1], [1.5])) == [3 << 4]
    unknown = [(times, np.array([1, -1, 0]))] + bits[1:]
    with pytest.raises(MeasurementError, match="unknown"):
        codes.read_codes(unknown, [1.5])
    with pytest.raises(MeasurementError, match="no value"):
        codes.read_codes(bits, [-1.0])
