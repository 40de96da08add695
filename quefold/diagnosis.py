"""Transition shifts of mismatch draws, at the ring and after both amplifier stages, split between the ends of the
range and its middle.

    python3 -m quefold.diagnosis NOMINAL SEED [SEED ...]

Each folder is a run of benches/diagnosis/levels.sp (static.txt at the ring, static_amp.txt after the amplifiers),
NOMINAL without mismatch. The ends are t1, t2, t62 and t63, which the near-Nyquist input passes by about an LSB
at its peaks; the middle is t5 .. t59. The stages' share is the shift after the amplifiers less the shift at the
ring. Every seed's rms shifts are printed, then the rms over all seeds.
"""

import sys
from pathlib import Path

import numpy as np

from . import LSB, MeasurementError, post, transitions

ENDS = np.array([1, 2, 62, 63])
MIDDLE = np.arange(5, 60)
PLACES = ("ring", "amplified", "stages")


def levels(folder):
    """t_1 .. t_63 (V) at the ring and after the amplifiers."""
    folder = Path(folder)
    ring = transitions.transitions(*post.fine_table(folder / "static.txt"))
    amplified = transitions.transitions(*post.fine_table(folder / "static_amp.txt", post.AMPLIFIED))
    return ring, amplified


def shifts_lsb(nominal, drawn):
    """Each transition's move from the nominal run in LSB, at the ring, after the amplifiers and in the stages."""
    ring = (drawn[0] - nominal[0]) / LSB
    amplified = (drawn[1] - nominal[1]) / LSB
    return {"ring": ring, "amplified": amplified, "stages": amplified - ring}


def rms(values):
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasurementError("no shifts to take the rms of")
    return float(np.sqrt(np.mean(np.square(values))))


def figures(nominal, seeds):
    if not seeds:
        raise MeasurementError("no seed to compare with the nominal run")
    reference = levels(nominal)
    found, pooled = {}, {(place, part): [] for place in PLACES for part in ("ends", "middle")}
    for folder in seeds:
        moved = shifts_lsb(reference, levels(folder))
        for place in PLACES:
            for part, ks in (("ends", ENDS), ("middle", MIDDLE)):
                chosen = moved[place][ks - 1]
                found[f"{Path(folder).name}_{place}_{part}_rms_lsb"] = rms(chosen)
                pooled[(place, part)].extend(chosen)
    for (place, part), values in pooled.items():
        found[f"all_{place}_{part}_rms_lsb"] = rms(values)
    return found


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        post.show(figures(argv[1], argv[2:]))
    except MeasurementError as error:
        print(f"error: diagnosis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
