import numpy as np
import pytest

from quefold import MeasurementError, comparators
from quefold.spice import figures_of

LOG = "Note: Simulation executed from .control section\n"


def comparator_log(latch, stage=None, gain=None, start=-24.0, step=0.5, steps=96, amplitude=59.7):
    stage = np.zeros(16) if stage is None else stage
    gain = np.full(16, 5.0) if gain is None else gain
    lines = [f"amplitude_mv = {amplitude:.10e}"]
    for index in range(16):
        lines.append(f"cross{index}              =  {-0.0933 + index * 0.0117:e}")
        lines.append(f"stage_offset_mv{index} = {stage[index]:.10e}")
        lines.append(f"gain_vv{index} = {gain[index]:.10e}")
    lines += [f"ramp_start_mv = {start:.10e}", f"ramp_step_mv = {step:.10e}", f"ramp_steps = {steps:.10e}"]
    for index, value in enumerate(latch):
        lines.append(f"rise{index}              =  {1e-6 + index * 2e-8:e}")
        lines.append(f"latch_offset_mv{index} = {value:.10e}")
    return "\n".join(lines) + "\n" + LOG


def on_ramp(samples, start=-24.0, step=0.5):
    return [start + step * (sample - 0.5) for sample in samples]


def test_latch_offsets_in_comparator_order():
    samples = [40, 12, 70, 33, 41, 39, 2, 96, 45, 50, 20, 60, 41, 41, 8, 65]
    latch = comparators.latch_offsets(figures_of(comparator_log(on_ramp(samples))))
    assert latch.shape == (16,)
    assert latch[0] == pytest.approx(-4.25)
    assert latch[1] == pytest.approx(-18.25)
    assert latch[7] == pytest.approx(23.75)
    np.testing.assert_allclose(latch, on_ramp(samples))


def test_offset_is_the_stages_plus_the_latch_over_their_gain():
    stage = np.linspace(-2.0, 2.5, 16)
    gain = np.linspace(4.0, 6.0, 16)
    latch = on_ramp([44 + 3 * (index % 5) for index in range(16)])
    figures = figures_of(comparator_log(latch, stage, gain))
    offsets = comparators.offsets(figures)
    np.testing.assert_allclose(offsets, stage + np.array(latch) / gain)
    # comparator 0: -2 mV of its stages and -2.25 mV of latch at a gain of 4, comparator 3: -1.1 mV and
    # +2.25 mV at a gain of 4.4
    assert offsets[0] == pytest.approx(-2.0 - 2.25 / 4)
    assert offsets[3] == pytest.approx(-1.1 + 2.25 / 4.4)
    amplifier, divided = comparators.shares(figures)
    np.testing.assert_allclose(amplifier, stage)
    np.testing.assert_allclose(divided, np.array(latch) / gain)


def test_twice_the_gain_halves_the_latch_share_and_leaves_the_stages_alone():
    stage = np.full(16, 1.0)
    latch = on_ramp([60] * 16)
    once = comparators.offsets(figures_of(comparator_log(latch, stage, np.full(16, 4.0))))
    twice = comparators.offsets(figures_of(comparator_log(latch, stage, np.full(16, 8.0))))
    assert once - 1.0 == pytest.approx(2 * (twice - 1.0))
    assert once[0] == pytest.approx(1.0 + 5.75 / 4)


def test_first_and_last_samples_are_inside():
    latch = comparators.latch_offsets(figures_of(comparator_log(on_ramp([1] + [40] * 14 + [96]))))
    assert latch[0] == pytest.approx(-23.75)
    assert latch[15] == pytest.approx(23.75)


def test_missing_comparator_fails():
    log = comparator_log(on_ramp([40] * 16)).replace("latch_offset_mv7 = ", "latch_offset_mv7 ")
    with pytest.raises(MeasurementError, match="latch_offset_mv7"):
        comparators.offsets(figures_of(log))
    log = comparator_log(on_ramp([40] * 16)).replace("gain_vv12 = ", "gain_vv12: ")
    with pytest.raises(MeasurementError, match="gain_vv12"):
        comparators.offsets(figures_of(log))
    log = comparator_log(on_ramp([40] * 16)).replace("stage_offset_mv3 = ", "stage_offset_mv3 ")
    with pytest.raises(MeasurementError, match="stage_offset_mv3"):
        comparators.offsets(figures_of(log))


def test_missing_ramp_or_pattern_fails():
    log = comparator_log(on_ramp([40] * 16)).replace("ramp_step_mv", "ramp_stride_mv")
    with pytest.raises(MeasurementError, match="ramp_step_mv"):
        comparators.offsets(figures_of(log))
    log = comparator_log(on_ramp([40] * 16)).replace("amplitude_mv", "amplitude_v")
    with pytest.raises(MeasurementError, match="amplitude_mv"):
        comparators.offsets(figures_of(log))


@pytest.mark.parametrize("name, value, message", [
    ("latch_offset_mv3", -24.25, "outside"),
    ("latch_offset_mv3", 24.25, "outside"),
    ("latch_offset_mv3", 1.0, "off the ramp"),
    ("latch_offset_mv3", float("nan"), "not finite"),
    ("gain_vv5", -5.0, "gain_vv5"),
    ("gain_vv5", 0.8, "gain_vv5"),
    ("gain_vv5", float("inf"), "not finite"),
    ("stage_offset_mv9", 60.0, "outside the pattern"),
    ("stage_offset_mv9", -61.0, "outside the pattern"),
])
def test_garbled_figure_fails(name, value, message):
    figures = figures_of(comparator_log(on_ramp([40] * 16)))
    figures[name] = value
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
