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


def in_lsb(values):
    return np.array(values, float) * LSB


def test_over_range_flag_band():
    level = in_lsb([34, -34, 32.5, -32.5, 31.5, -31.5, 30.9, -30.9, 0])
    right = np.array([1, 1, 0, 1, 1, 0, 0, 0, 0])
    assert codes.ovr_errors(right, level) == 0
    assert codes.ovr_errors([1, 1, 1, 0, 0, 1, 0, 0, 0], level) == 0
    assert codes.ovr_errors([0, 1, 0, 0, 0, 0, 0, 0, 0], level) == 1
    assert codes.ovr_errors([1, 0, 0, 0, 0, 0, 0, 0, 0], level) == 1
    assert codes.ovr_errors([0, 0, 1, 1, 1, 1, 1, 0, 1], level) == 4
    assert codes.ovr_errors(np.ones(9), level) == 3


def test_over_range_flag_against_too_few_samples_fails():
    with pytest.raises(MeasurementError, match="8 flags against 9"):
        codes.ovr_errors(np.zeros(8), in_lsb(range(9)))


def test_returns_and_their_ends():
    level = in_lsb([40, 20, 10, 0, -40, -50, -10, 5, 32, 33, 31, -32, 0, 12, 20])
    assert codes.returns(level) == [(1, 1), (6, -1), (10, 1), (12, -1)]
    assert codes.returns(-level) == [(1, -1), (6, 1), (10, -1), (12, 1)]
    assert list(np.nonzero(codes.settled(level))[0]) == [3, 14]
    assert codes.returns(in_lsb([10, 20, 31.9, -31.9])) == []


RECORD = in_lsb([45, 30.5, 14.5, -2.5, -20.5, -40, -47, -29.5, -13.5, 3.5, 36, 47, 26.5, 10.5, -5.5, -33, -20.5, -6.5])


def recovery_of(changes):
    output = codes.quantize(RECORD)
    for index, change in changes.items():
        output[index] += change
    return codes.recovery(RECORD, output)


def test_recovery_of_an_ideal_record():
    assert recovery_of({}) == {"recovery_first_lsb": 0, "recovery_second_lsb": 0, "returns_upper": 2,
                               "returns_lower": 2}
    assert codes.recovery(-RECORD, codes.quantize(-RECORD))["returns_upper"] == 2


@pytest.mark.parametrize("changes, first, second", [
    ({1: -2}, 2, 0),
    ({1: -1, 12: 3}, 3, 0),
    ({1: 3, 12: -1}, 3, 0),
    ({2: -2}, 0, 2),
    ({3: 5}, 0, 0),
    ({7: 1, 12: -3}, 3, 0),
    ({7: -3, 12: 1}, 3, 0),
    ({8: 1, 13: -4, 17: 2}, 0, 4),
    ({8: -4, 13: 1}, 0, 4),
    ({1: 1, 2: 3, 16: -2, 17: 1}, 2, 3),
])
def test_recovery_first_and_second_samples(changes, first, second):
    found = recovery_of(changes)
    assert (found["recovery_first_lsb"], found["recovery_second_lsb"]) == (first, second)


def test_returns_counted_at_their_own_end():
    level = in_lsb([40, 10, 40, 20, -40, 0, 40, 5, 0])
    assert codes.recovery(level, codes.quantize(level)) == {
        "recovery_first_lsb": 0, "recovery_second_lsb": 0, "returns_upper": 3, "returns_lower": 1}
    found = codes.recovery(-level, codes.quantize(-level))
    assert (found["returns_upper"], found["returns_lower"]) == (1, 3)


def test_recovery_without_a_return_at_one_end_fails():
    level = in_lsb([40, 10, -20, -10, 40, 5, 0])
    with pytest.raises(MeasurementError, match="no return into range from below full scale"):
        codes.recovery(level, codes.quantize(level))
    with pytest.raises(MeasurementError, match="from above full scale"):
        codes.recovery(-level, codes.quantize(-level))
    with pytest.raises(MeasurementError, match="from above or below"):
        codes.recovery(in_lsb([1, 2, 3]), [33, 34, 35])


def test_recovery_record_cut_short_fails():
    level = in_lsb([40, 10, 0, -40, -20])
    with pytest.raises(MeasurementError, match="ends before the second sample"):
        codes.recovery(level, codes.quantize(level))
    with pytest.raises(MeasurementError, match="differ in shape"):
        codes.recovery(RECORD, codes.quantize(RECORD)[:-1])
