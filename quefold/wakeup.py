"""Wake-up from power-down: the time from PD falling until the codes stay within 1 LSB of the ideal quantizer
of the input delayed by one fitted time, and the samples on which READY was high before that.

    python3 -m quefold.wakeup [FOLDER]

The delay is fitted on the samples taken 1 us or more after PD falls, which the converter must have right.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, codes, post, waveforms

BUDGET = 1e-6
FIT_LEAST = 10
TOLERANCE = 1
READY = "encoder_ready"


def falling_edge(time, value, threshold):
    """The one instant at which a waveform falls through the threshold; none or several fail."""
    above = np.asarray(value) > threshold
    found = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(found) != 1:
        raise MeasurementError(f"PD falls {len(found)} times, where the bench releases it once")
    index = found[0]
    return float(np.interp(threshold, value[index:index + 2][::-1], time[index:index + 2][::-1]))


def read_bit(vcd, name, at):
    """A single output bit at the given instants."""
    return codes.read_codes([vcd[name]], at)


def figures(folder, vdd):
    folder = Path(folder)
    data = waveforms.read_table(folder / "wakeup.txt", ["time", "vd", "clk", "pd"])
    vcd = waveforms.read_vcd(folder / "wakeup.vcd", [*post.BITS, READY])
    release = falling_edge(data["time"], data["pd"], vdd / 2)

    edges = post.rising_edges(data["time"], data["clk"], vdd / 2)
    edges = edges[(edges > release) & (edges + post.SAMPLE_AFTER_EDGE <= data["time"][-1])]
    at = edges + post.SAMPLE_AFTER_EDGE
    output = codes.read_codes([vcd[bit] for bit in post.BITS], at)
    ready = read_bit(vcd, READY, at)

    late = edges >= release + BUDGET
    if np.count_nonzero(late) < FIT_LEAST:
        raise MeasurementError(f"{np.count_nonzero(late)} samples 1 us or more after the release, where the fit "
                               f"needs {FIT_LEAST}")
    fit = codes.fitted_error(at[late], output[late], data["time"], data["vd"], post.DELAYS)
    delay = fit["delay_ns"] * 1e-9
    error = output - codes.quantize(codes.sample(data["time"], data["vd"], at - delay))

    wrong = np.nonzero(np.abs(error) > TOLERANCE)[0]
    if len(wrong) and wrong[-1] == len(error) - 1:
        raise MeasurementError("the last sample of the record is more than 1 LSB off, so the converter never woke")
    first = wrong[-1] + 1 if len(wrong) else 0
    raised = np.nonzero(ready)[0]
    if not len(raised):
        raise MeasurementError("READY never rises in the record")

    return {
        "wakeup_us": (edges[first] - release) * 1e6,
        "ready_us": (edges[raised[0]] - release) * 1e6,
        "ready_early": int(np.count_nonzero(ready[:first])),
        "ready_margin_clocks": int(raised[0] - first),
        "late_max_code_err_lsb": fit["max_code_err_lsb"],
        "delay_ns": fit["delay_ns"],
        "samples": len(at),
    }


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise MeasurementError("SIGNOFF_VDD is not set, so the logic levels are unknown")
        results = figures(folder, float(os.environ["SIGNOFF_VDD"]))
    except MeasurementError as error:
        print(f"error: wakeup: {error}", file=sys.stderr)
        return 1
    post.show(results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
