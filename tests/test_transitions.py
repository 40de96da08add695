import numpy as np
import pytest

from quefold import LSB, MeasurementError, transitions
from synthetic import fine_signals, sweep


def levels(shifts=None):
    vd = sweep()
    return transitions.transitions(vd, fine_signals(vd, shifts))


def test_ideal_signals_give_ideal_transitions():
    found = levels()
    assert np.allclose(found, transitions.ideal(np.arange(1, 64)), atol=1e-9)
    figures = transitions.linearity(found)
    assert figures["dnl_max_lsb"] < 1e-6 and figures["inl_max_lsb"] < 1e-6
    assert figures["abs_err_max_lsb"] < 1e-6


def test_crossing_table_anchors():
    assert transitions.crossing_of(4) == (0, True)
    assert transitions.crossing_of(20) == (0, False)
    assert transitions.crossing_of(1) == (13, False)
    assert transitions.crossing_of(3) == (15, False)
    assert transitions.crossing_of(19) == (15, True)
    assert transitions.crossing_of(63) == (11, False)


def test_one_shifted_transition_has_its_sign_and_size():
    found = levels({10: 0.3})
    errors = transitions.errors_lsb(found)
    assert errors["t10_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert errors["t09_lsb"] == pytest.approx(0.0, abs=1e-6)
    figures = transitions.linearity(found)
    assert figures["dnl_max_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures["inl_max_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert errors == pytest.approx({**errors, "t10_lsb": 0.3})
    assert transitions.errors_lsb(levels({10: -0.3}))["t10_lsb"] == pytest.approx(-0.3, abs=1e-6)


def test_first_and_last_widths_are_not_swapped():
    figures = transitions.linearity(levels({1: -0.15}))
    mean = (62 + 0.15) / 62
    assert figures["first_width_err_lsb"] == pytest.approx(1.15 / mean - 1, abs=1e-6)
    assert figures["last_width_err_lsb"] == pytest.approx(1 - 1 / mean, abs=1e-6)
    figures = transitions.linearity(levels({63: 0.15}))
    assert figures["last_width_err_lsb"] == pytest.approx(1.15 / mean - 1, abs=1e-6)
    assert figures["first_width_err_lsb"] == pytest.approx(1 - 1 / mean, abs=1e-6)


@pytest.mark.parametrize("shifts", [{20: 0.2, 40: -0.4}, {20: -0.4, 40: 0.2}])
def test_worst_is_picked_in_either_order(shifts):
    figures = transitions.linearity(levels(shifts))
    assert figures["inl_max_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert figures["dnl_max_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert figures["abs_err_max_lsb"] == pytest.approx(0.4, abs=1e-6)


def test_endpoint_fit_ignores_gain_error():
    shifts = {k: 0.02 * (k - 32) for k in range(1, 64)}
    figures = transitions.linearity(levels(shifts))
    assert figures["inl_max_lsb"] < 1e-6
    assert figures["gain_err_pct"] == pytest.approx(2.0, abs=1e-4)
    assert figures["abs_err_max_lsb"] == pytest.approx(0.62, abs=1e-6)


def test_common_mode_shift_is_the_largest_move():
    assert transitions.shift_max_lsb(levels(), levels({5: 0.1, 50: -0.25})) == pytest.approx(0.25, abs=1e-6)
    assert transitions.shift_max_lsb(levels(), levels({5: -0.25, 50: 0.1})) == pytest.approx(0.25, abs=1e-6)


def test_missing_transition_fails():
    vd = sweep()
    fine = fine_signals(vd)
    near = np.abs(vd - transitions.ideal(36)) < 9 * LSB
    fine[0][near] = -0.05
    with pytest.raises(MeasurementError, match="t36"):
        transitions.transitions(vd, fine)


def test_inverted_signal_fails():
    vd = sweep()
    fine = fine_signals(vd)
    fine[5] = -fine[5]
    with pytest.raises(MeasurementError, match="fine signal 5"):
        transitions.transitions(vd, fine)


def test_doubled_crossing_fails():
    vd = sweep()
    fine = fine_signals(vd)
    near = (vd > transitions.ideal(36) + 0.5 * LSB) & (vd < transitions.ideal(36) + 1.0 * LSB)
    fine[0][near] = -0.01
    with pytest.raises(MeasurementError, match="found 2 times"):
        transitions.transitions(vd, fine)


def test_garbled_shapes_fail():
    vd = sweep()
    with pytest.raises(MeasurementError):
        transitions.transitions(vd, fine_signals(vd)[:15])
    with pytest.raises(MeasurementError):
        transitions.transitions(vd[::-1], fine_signals(vd))
    with pytest.raises(MeasurementError):
        transitions.linearity(np.zeros(62))
    found = levels()
    found[[10, 11]] = found[[11, 10]]
    with pytest.raises(MeasurementError, match="out of order"):
        transitions.linearity(found)


def test_slopes_follow_the_signal_scale():
    vd = sweep()
    found = transitions.transitions(vd, fine_signals(vd))
    assert np.allclose(transitions.slopes(vd, fine_signals(vd), found), 1 / LSB, rtol=0.02)
    assert np.allclose(transitions.slopes(vd, 2 * fine_signals(vd), found), 2 / LSB, rtol=0.02)
    assert np.allclose(transitions.slopes(vd, -fine_signals(vd), found), 1 / LSB, rtol=0.02)


def test_slopes_pick_each_transitions_own_signal():
    vd = sweep()
    fine = fine_signals(vd)
    fine[5] *= 3
    found = transitions.transitions(vd, fine)
    slopes = transitions.slopes(vd, fine, found)
    own = np.array([transitions.crossing_of(k)[0] == 5 for k in range(1, 64)])
    assert np.allclose(slopes[own], 3 / LSB, rtol=0.02)
    assert np.allclose(slopes[~own], 1 / LSB, rtol=0.02)


def test_slopes_refuse_a_missing_signal():
    vd = sweep()
    fine = fine_signals(vd)
    found = transitions.transitions(vd, fine)
    with pytest.raises(MeasurementError):
        transitions.slopes(vd, fine[:15], found)
    with pytest.raises(MeasurementError):
        transitions.slopes(vd, fine, found[:62])


def test_rms_inl_of_one_shifted_transition():
    figures = transitions.linearity(levels({20: 0.63}))
    assert figures["inl_rms_lsb"] == pytest.approx(0.63 / np.sqrt(63), rel=1e-3)
