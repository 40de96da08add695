import numpy as np
import pytest

from quefold import MeasurementError, comparators
from quefold.spice import figures_of

LOG = "Note: Simulation executed from .control section\n"


def comparator_log(values, start=-9.0, step=0.25, steps=72):
    lines = [f"ramp_start_mv = {start:.10e}", f"ramp_step_mv = {step:.10e}", f"ramp_steps = {steps:.10e}"]
    for index, value in enumerate(values):
        lines.append(f"rise{index}              =  {1e-6 + index * 2e-8:e}")
        lines.append(f"offset_mv{index} = {value:.10e}")
    return "\n".join(lines) + "\n" + LOG


def on_ramp(samples, start=-9.0, step=0.25):
    return [start + step * (sample - 0.5) for sample in samples]


def test_offsets_in_comparator_order():
    samples = [40, 12, 70, 33, 41, 39, 2, 72, 45, 50, 20, 60, 41, 41, 8, 65]
    log = comparator_log(on_ramp(samples))
    offsets = comparators.offsets(figures_of(log))
    assert offsets.shape == (16,)
    assert offsets[0] == pytest.approx(0.875)
    assert offsets[1] == pytest.approx(-6.125)
    assert offsets[2] == pytest.approx(8.375)
    assert offsets[7] == pytest.approx(8.875)
    np.testing.assert_allclose(offsets, on_ramp(samples))


def test_first_and_last_samples_are_inside():
    values = on_ramp([1] + [40] * 14 + [72])
    log = comparator_log(values)
    offsets = comparators.offsets(figures_of(log))
    assert offsets[0] == pytest.approx(-8.875)
    assert offsets[15] == pytest.approx(8.875)


def test_missing_comparator_fails():
    values = on_ramp([40] * 16)
    log = comparator_log(values).replace("offset_mv7 = ", "offset_mv7 ")
    with pytest.raises(MeasurementError, match="offset_mv7"):
        comparators.offsets(figures_of(log))


def test_missing_ramp_fails():
    log = comparator_log(on_ramp([40] * 16)).replace("ramp_step_mv", "ramp_stride_mv")
    with pytest.raises(MeasurementError, match="ramp_step_mv"):
        comparators.offsets(figures_of(log))


@pytest.mark.parametrize("value, message", [
    (-9.125, "outside"),
    (9.125, "outside"),
    (1.0, "off the ramp"),
    (float("nan"), "not finite"),
])
def test_garbled_offset_fails(value, message):
    figures = figures_of(comparator_log(on_ramp([40] * 16)))
    figures["offset_mv3"] = value
    with pytest.raises(MeasurementError, match=message):
        comparators.offsets(figures)


NOISE_LOG = """edge                =  5.050470e-09
t32_lsb = 1.0223900000e-11
gain_t32_vv = 6.0269100000e+00
noise_front_t32_mv = 3.3221300000e-01
latch_window_ps = 1.7817900000e+02
latch_current_ua = 3.0910000000e+02
latch_density_nv = 5.9889000000e+00
latch_noise_mv = 3.2495200000e-01
t34_lsb = 1.9634600000e+00
gain_t34_vv = 4.5057300000e+00
noise_front_t34_mv = 4.0990400000e-01
"""


def test_noise_known_answer():
    figures = comparators.noise(figures_of(NOISE_LOG))
    assert figures["noise_front_t32_mv"] == pytest.approx(0.332213)
    assert figures["noise_front_t34_mv"] == pytest.approx(0.409904)
    assert figures["gain_t34_vv"] == pytest.approx(4.50573)
    assert figures["latch_noise_mv"] == pytest.approx(0.324952)
    assert figures["latch_window_ps"] == pytest.approx(178.179)


def test_noise_missing_figure_fails():
    log = NOISE_LOG.replace("noise_front_t34_mv = ", "noise_front_t34_mv: ")
    with pytest.raises(MeasurementError, match="noise_front_t34_mv"):
        comparators.noise(figures_of(log))


def test_noise_not_positive_fails():
    log = NOISE_LOG.replace("latch_noise_mv = 3.2495200000e-01", "latch_noise_mv = -3.2495200000e-01")
    with pytest.raises(MeasurementError, match="latch_noise_mv"):
        comparators.noise(figures_of(log))
