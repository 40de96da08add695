"""The model bench: block decks at signoff's corner, the model fitted from them, and its figures.

    python3 -m quefold.model_bench      (as signoff's command bench, with SIGNOFF_DIR, _HEADER, _NETLIST, _VDD set)
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import LSB, MeasurementError
from . import comparators, delay, fit, model, spectrum, spice
from .post import fine_table
from .transitions import transitions

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
LADDER_SEED = 11
COMPARATOR_SEED = 7
ARRAY_SEED = 13
FOLDER_SEED = 17
NOISE_SEED = 3
DRAW_SEED = 5
DRAWS = 200
TOP_EIGHTH = np.arange(56, 64)
BOTTOM_EIGHTH = np.arange(1, 9)
MIDDLE_HALF = np.arange(17, 48)
# four decks at a time, one ngspice thread each, longest first; the folders and the ring wait for the
# array's common mode
JOBS = 4


def deck(name):
    return DECKS / f"{name}.sp"


def noise_figures(estimates, slopes):
    """sigma_n at the converter input, the larger of the two front-end estimates, which hold both amplifier
    stages, and sigma_c at a comparator input: the latch's own estimate over the stages' gain, which is the
    chain's gain to the latch input over the model's slope at the ring (V)."""
    amplifier = np.mean([estimates["gain_t32_vv"] / abs(slopes[31]), estimates["gain_t34_vv"] / abs(slopes[33])])
    front = max(estimates["noise_front_t32_mv"], estimates["noise_front_t34_mv"]) * 1e-3
    return front, estimates["latch_noise_mv"] * 1e-3 / amplifier, amplifier


def ends_excess_ps(timing):
    """The delay of the input entering the top and bottom eighths (rising through t56 .. t63, falling through
    t1 .. t8), and of it leaving them, each less the mean delay over the middle half (t17 .. t47), in ps."""
    middle = np.mean(timing["delay"][MIDDLE_HALF - 1])
    entering = np.concatenate([timing["rising"][TOP_EIGHTH - 1], timing["falling"][BOTTOM_EIGHTH - 1]])
    leaving = np.concatenate([timing["falling"][TOP_EIGHTH - 1], timing["rising"][BOTTOM_EIGHTH - 1]])
    return float((np.mean(entering) - middle) * 1e12), float((np.mean(leaving) - middle) * 1e12)


def run(environment=os.environ):
    folder, header, netlist = spice.signoff_paths(environment)
    if "SIGNOFF_VDD" not in environment:
        raise MeasurementError("SIGNOFF_VDD is not set")
    vdd = float(environment["SIGNOFF_VDD"])

    def simulate(block, **options):
        return spice.run(deck(block), folder, header, netlist, **options)

    with ThreadPoolExecutor(JOBS) as pool:
        start = lambda block, **options: pool.submit(simulate, block, **options)
        runs = {"comparators": start("comparators", mismatch_seed=COMPARATOR_SEED), "delay": start("delay"),
                "array": start("array"), "chain": start("chain"),
                "array_drawn": start("array", mismatch_seed=ARRAY_SEED, name="array_drawn"),
                "noise": start("noise"), "ladder": start("ladder"),
                "ladder_drawn": start("ladder", mismatch_seed=LADDER_SEED, name="ladder_drawn")}

        # ladder, nominal and with its units drawn
        where, _ = runs["ladder"].result()
        taps = fit.ladder(where / "ladder.txt")
        where, _ = runs["ladder_drawn"].result()
        drawn_taps = fit.ladder(where / "ladder.txt")

        # averaged array and its output network, nominal and drawn against the drawn run's own taps
        where, _ = runs["array"].result()
        g = fit.network(where)
        amplitude, width, offset, common = fit.array(where, taps, g)

        # four folders' pairs, nominal and drawn, and ring weights, at the array's output common mode
        runs["folder"] = start("folder", parameters={"common": common})
        runs["folder_drawn"] = start("folder", mismatch_seed=FOLDER_SEED, name="folder_drawn",
                                     parameters={"common": common})
        runs["ring"] = start("ring", parameters={"common": common})
        results = {name: run.result() for name, run in runs.items()}

    where, _ = results["array_drawn"]
    _, _, drawn_offset, _ = fit.array(where, fit.ladder(where / "taps.txt"), fit.network(where))
    where, _ = results["folder"]
    pair_amplitude, pair_range, pair_phase = (np.mean(values, axis=0) for values in fit.folder(where))
    where, _ = results["folder_drawn"]
    drawn_phase = fit.folder(where)[2]
    where, _ = results["ring"]
    weights = fit.ring(where)

    nominal = model.Parameters(taps=taps, amplitude=amplitude, range=width, offset=offset, g_load=g[0],
                               g_average=g[1], g_closure=g[2], pair_amplitude=pair_amplitude, pair_range=pair_range,
                               pair_phase=pair_phase, weights=weights)

    # the transistors' own transitions
    where, _ = results["chain"]
    measured = transitions(*fine_table(where / "chain.txt"))

    # agreement without draws
    levels, slopes = model.transitions(nominal)
    agree = model.agreement_lsb(levels, measured)

    # comparators, noise and crossing delays
    _, figures = results["comparators"]
    offsets = comparators.offsets(figures) * 1e-3
    stage_share, latch_share = comparators.shares(figures)
    stage_gain = comparators.stages(figures)[1]
    _, figures = results["noise"]
    estimates = comparators.noise(figures)
    noise_input, noise_comparator, amplifier = noise_figures(estimates, slopes)
    where, _ = results["delay"]
    timing = delay.measure(where / "delay.txt", measured, vdd)
    power_mw = timing["power_mw"]

    # sigmas pooled over each deck's identical devices
    pooled = {"preamp": fit.pooled_sigma(drawn_offset - offset),
              "pair": fit.pooled_sigma(drawn_phase - pair_phase[None, :]),
              "ladder": fit.pooled_sigma(fit.ladder_units(taps, drawn_taps), fitted=1),
              "comparator": fit.pooled_sigma(offsets - np.mean(offsets), fitted=1)}
    sigmas = model.Sigmas(**{name: value for name, (value, _) in pooled.items()})

    # the record with every draw and estimate
    drawn = model.with_changes(nominal, taps=drawn_taps, comparator_offset=offsets,
                               delay_rising=timing["rising"], delay_falling=timing["falling"], noise_input=noise_input,
                               noise_comparator=noise_comparator)
    drawn_levels, drawn_slopes = model.transitions(drawn)
    signal, instants = model.sine()
    output = model.codes(drawn_levels, drawn_slopes, drawn, signal, instants, seed=NOISE_SEED)
    record = spectrum.spectrum(output, model.CYCLES)

    # fresh draws on the nominal parameters with the delays and the noise
    dynamic = model.with_changes(nominal, delay_rising=timing["rising"], delay_falling=timing["falling"],
                                 noise_input=noise_input, noise_comparator=noise_comparator)
    draws = model.draws_sndr(dynamic, sigmas, DRAWS, DRAW_SEED)

    # the same draws with every sigma one standard error higher, the margin that the pooled sigmas need
    upper = model.Sigmas(**{name: value * (1 + fit.sigma_uncertainty(freedom)) for name, (value, freedom) in pooled.items()})
    upper_draws = model.draws_sndr(dynamic, upper, DRAWS, DRAW_SEED)
    entering, leaving = ends_excess_ps(timing)

    corner = environment.get("SIGNOFF_CORNER", "")
    model.save(nominal, folder / "parameters.json", generator="python3 -m quefold.model_bench", corner=corner)
    model.save(drawn, folder / "parameters_drawn.json", generator="python3 -m quefold.model_bench", corner=corner)
    np.savetxt(folder / "codes.txt", output, fmt="%d", header="model codes of the 2048-sample record")
    np.savetxt(folder / "spectrum.txt", record["power"], header="power of each bin of the model's record")
    np.savetxt(folder / "transitions.txt", np.column_stack([measured, levels, drawn_levels]),
               header="transistor .dc, model, model with draws (V)")
    np.savetxt(folder / "delays.txt", np.column_stack([timing["rising"], timing["falling"]]) * 1e12, fmt="%.2f",
               header="delay of t1 .. t63 with the input rising, falling (ps)")
    np.savetxt(folder / "draws.txt", draws, fmt="%.4f", header=f"SNDR (dB) of {DRAWS} draws, seed {DRAW_SEED}")
    (folder / "sigmas.txt").write_text("# sigma (V, relative for the ladder), degrees of freedom, standard error\n" + "".join(
        f"{name} {value:.6g} {freedom} {fit.sigma_uncertainty(freedom):.3f}\n" for name, (value, freedom) in pooled.items()))

    notes = []
    named = lambda found: ", ".join(f"t{k:02d} {'rising' if rising else 'falling'}" for k, rising in found)
    if timing["unpassed"]:
        notes.append(f"the delay deck's input never passes {named(timing['unpassed'])}, so each takes the delay of "
                     "the nearest transition timed in its direction")
    if timing["unflipped"]:
        notes.append(f"the fine signals never follow the input through {named(timing['unflipped'])} in the delay "
                     "deck, so the transistors do not flip them at this amplitude; the model takes the delay of the "
                     "nearest transition timed in each direction and flips them")
    sndr = record["sndr_db"]
    return notes, {
        "sndr_db": sndr,
        "sfdr_db": record["sfdr_db"],
        "enob_bits": model.enob(sndr),
        "walden_fj": model.walden_fj(power_mw * 1e-3, sndr),
        "power_mw": power_mw,
        "agree_rms_lsb": agree,
        "agree_max_lsb": float(np.max(np.abs(levels - measured)) / LSB),
        "closure_ratio": g[1] / g[2],
        "sndr_draws_min_db": float(np.min(draws)),
        "sndr_draws_median_db": float(np.median(draws)),
        "sndr_draws_min_upper_db": float(np.min(upper_draws)),
        "preamp_sigma_mv": sigmas.preamp * 1e3,
        "pair_sigma_mv": sigmas.pair * 1e3,
        "ladder_sigma_pct": sigmas.ladder * 100,
        "comparator_sigma_mv": sigmas.comparator * 1e3,
        "comparator_stage_sigma_mv": fit.pooled_sigma(stage_share - np.mean(stage_share), fitted=1)[0],
        "comparator_latch_sigma_mv": fit.pooled_sigma(latch_share - np.mean(latch_share), fitted=1)[0],
        "comparator_gain_vv": float(np.mean(stage_gain)),
        "noise_input_mv": noise_input * 1e3,
        "noise_comparator_mv": noise_comparator * 1e3,
        "amplifier_gain_vv": amplifier,
        "noise_rms_lsb": float(np.sqrt(np.mean(model.noise_lsb(drawn_slopes, drawn) ** 2))),
        "delay_mean_ns": float(np.mean(timing["delay"]) * 1e9),
        "delay_spread_ps": float(np.std(timing["delay"]) * 1e12),
        "delay_ends_entering_ps": entering,
        "delay_ends_leaving_ps": leaving,
        "delay_passage_spread_ps": timing["spread"] * 1e12,
        "delay_halves_ps": timing["halves"] * 1e12,
        "delay_passages_min": timing["fewest"],
        "delay_unpassed": len(timing["unpassed"]),
        "delay_unflipped": len(timing["unflipped"]),
        "delay_swallowed_passages": timing["swallowed"],
    }


def main():
    try:
        notes, figures = run()
    except MeasurementError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: sndr_db, sfdr_db, enob_bits, walden_fj and the draws use noise estimated from .noise, because "
          "ngspice has no periodic noise analysis")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
