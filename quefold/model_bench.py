"""The model bench: block decks at signoff's corner, the model fitted from them, and its figures.

    python3 -m quefold.model_bench      (as signoff's command bench, with SIGNOFF_DIR, _HEADER, _NETLIST, _VDD set)
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import LSB, MeasurementError
from . import comparators, delay, fit, model, spice
from .post import fine_table
from .transitions import transitions

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
LADDER_SEED = 11
COMPARATOR_SEED = 7
NOISE_SEED = 3


def deck(name):
    return DECKS / f"{name}.sp"


def noise_figures(estimates, slopes):
    """sigma_n at the converter input, the larger of the two front-end estimates, and sigma_c at a comparator
    input: the latch's own estimate over the fine amplifier's gain, which is the chain's gain to the latch
    input over the model's slope at the ring (V)."""
    amplifier = np.mean([estimates["gain_t32_vv"] / abs(slopes[31]), estimates["gain_t34_vv"] / abs(slopes[33])])
    front = max(estimates["noise_front_t32_mv"], estimates["noise_front_t34_mv"]) * 1e-3
    return front, estimates["latch_noise_mv"] * 1e-3 / amplifier, amplifier


def run(environment=os.environ):
    folder, header, netlist = spice.signoff_paths(environment)
    if "SIGNOFF_VDD" not in environment:
        raise MeasurementError("SIGNOFF_VDD is not set")
    vdd = float(environment["SIGNOFF_VDD"])

    def simulate(block, **options):
        return spice.run(deck(block), folder, header, netlist, **options)

    # ladder, nominal and with its units drawn
    where, _ = simulate("ladder")
    taps = fit.ladder(where / "ladder.txt")
    where, _ = simulate("ladder", mismatch_seed=LADDER_SEED, name="ladder_drawn")
    drawn_taps = fit.ladder(where / "ladder.txt")

    # averaged array and its output network
    where, _ = simulate("array")
    g = fit.network(where)
    amplitude, width, offset, common = fit.array(where, taps, g)

    # folder pairs and ring weights, at the array's output common mode
    where, _ = simulate("folder", parameters={"common": common})
    pair_amplitude, pair_range, pair_phase = fit.folder(where)
    where, _ = simulate("ring", parameters={"common": common})
    weights = fit.ring(where)

    nominal = model.Parameters(taps=taps, amplitude=amplitude, range=width, offset=offset, g_load=g[0],
                               g_average=g[1], g_closure=g[2], pair_amplitude=pair_amplitude, pair_range=pair_range,
                               pair_phase=pair_phase, weights=weights)

    # the transistors' own transitions
    where, _ = simulate("chain")
    measured = transitions(*fine_table(where / "chain.txt"))

    # agreement without draws
    levels, slopes = model.transitions(nominal)
    agree = model.agreement_lsb(levels, measured)

    # comparators, noise and crossing delays
    _, figures = simulate("comparators", mismatch_seed=COMPARATOR_SEED)
    offsets = comparators.offsets(figures) * 1e-3
    _, figures = simulate("noise")
    estimates = comparators.noise(figures)
    noise_input, noise_comparator, amplifier = noise_figures(estimates, slopes)
    where, _ = simulate("delay")
    timing = delay.measure(where / "delay.txt", measured, vdd)
    power_mw = timing["power_mw"]

    # the record with every draw and estimate
    drawn = model.with_changes(nominal, taps=drawn_taps, comparator_offset=offsets,
                               delay_rising=timing["rising"], delay_falling=timing["falling"], noise_input=noise_input,
                               noise_comparator=noise_comparator)
    drawn_levels, drawn_slopes = model.transitions(drawn)
    signal, instants = model.sine()
    output = model.codes(drawn_levels, drawn_slopes, drawn, signal, instants, seed=NOISE_SEED)
    spectrum = model.spectrum_figures(output)

    corner = environment.get("SIGNOFF_CORNER", "")
    model.save(nominal, folder / "parameters.json", generator="python3 -m quefold.model_bench", corner=corner)
    model.save(drawn, folder / "parameters_drawn.json", generator="python3 -m quefold.model_bench", corner=corner)
    np.savetxt(folder / "codes.txt", output, fmt="%d", header="model codes of the 2048-sample record")
    np.savetxt(folder / "spectrum.txt", spectrum["power"], header="power of each bin of the model's record")
    np.savetxt(folder / "transitions.txt", np.column_stack([measured, levels, drawn_levels]),
               header="transistor .dc, model, model with draws (V)")

    sndr = spectrum["sndr_db"]
    return {
        "sndr_db": sndr,
        "sfdr_db": spectrum["sfdr_db"],
        "enob_bits": model.enob(sndr),
        "walden_fj": model.walden_fj(power_mw * 1e-3, sndr),
        "power_mw": power_mw,
        "agree_rms_lsb": agree,
        "agree_max_lsb": float(np.max(np.abs(levels - measured)) / LSB),
        "closure_ratio": g[1] / g[2],
        "comparator_sigma_mv": float(np.std(offsets, ddof=1) * 1e3),
        "noise_input_mv": noise_input * 1e3,
        "noise_comparator_mv": noise_comparator * 1e3,
        "amplifier_gain_vv": amplifier,
        "noise_rms_lsb": float(np.sqrt(np.mean(model.noise_lsb(drawn_slopes, drawn) ** 2))),
        "delay_mean_ns": float(np.mean(timing["delay"]) * 1e9),
        "delay_spread_ps": float(np.std(timing["delay"]) * 1e12),
    }


def main():
    try:
        figures = run()
    except MeasurementError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: sndr_db, sfdr_db, enob_bits and walden_fj use noise estimated from .noise, because ngspice "
          "has no periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
