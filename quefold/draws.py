"""The model's SNDR draws against transistor draws on fixed seeds: means, spreads and two tests.

    python3 -m quefold.draws DRAWS_TXT SNDR [SNDR ...]
    python3 -m quefold.draws MODEL_FOLDER CYCLES SNDR [SNDR ...]

DRAWS_TXT is the draws.txt that the model bench writes, the SNDRs (dB) are the transistor runs' own, one a seed.
In the second form the model draws again from a model bench's run (its parameters, crossing delays and pooled
sigmas), on the sndr benches' 256-clock record of CYCLES cycles and without noise, as the transistor runs are.
The t and F tails come from the regularized incomplete beta function, evaluated by its continued fraction
(exact to about 1e-12), not from a normal approximation.
"""

import math
import sys
from dataclasses import fields
from pathlib import Path

import numpy as np

from . import MeasurementError, model, post
from .model_sndr import dynamic_parameters

LEVEL = 0.05
SEEDS = 8
DRAWS = 200
DRAW_SEED = 5
RECORD_SAMPLES = 256
ITERATIONS = 300
EPSILON = 1e-15
TINY = 1e-300


def _fraction(a, b, x):
    """The continued fraction of the incomplete beta function, by the modified Lentz method."""
    c, d = 1.0, 1.0 - (a + b) * x / (a + 1)
    d = 1.0 / (d if abs(d) > TINY else TINY)
    value = d
    for m in range(1, ITERATIONS + 1):
        for numerator in (m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m)),
                          -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))):
            d = 1.0 + numerator * d
            d = 1.0 / (d if abs(d) > TINY else TINY)
            c = 1.0 + numerator / c
            c = c if abs(c) > TINY else TINY
            value *= c * d
        if abs(c * d - 1.0) < EPSILON:
            return value
    raise MeasurementError(f"the incomplete beta function did not converge at a={a}, b={b}, x={x}")


def incomplete_beta(a, b, x):
    """I_x(a, b), the regularized incomplete beta function."""
    if not (a > 0 and b > 0 and 0 <= x <= 1):
        raise MeasurementError(f"incomplete beta outside its domain: a={a}, b={b}, x={x}")
    if x in (0, 1):
        return float(x)
    front = math.exp(math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b) + a * math.log(x) + b * math.log1p(-x))
    # the fraction converges fast below the mean of the distribution, so the other side uses the symmetry
    if x < (a + 1) / (a + b + 2):
        return front * _fraction(a, b, x) / a
    return 1.0 - front * _fraction(b, a, 1.0 - x) / b


def t_two_sided(t, freedom):
    """P(|T| > |t|) for Student's t with `freedom` degrees of freedom (which need not be whole)."""
    return incomplete_beta(freedom / 2, 0.5, freedom / (freedom + t * t))


def f_upper(ratio, first, second):
    """P(F > ratio) for the F distribution with `first` and `second` degrees of freedom."""
    if ratio <= 0:
        return 1.0
    return incomplete_beta(second / 2, first / 2, second / (second + first * ratio))


def t_quantile(level, freedom):
    """The t above which |T| lies with probability `level` (two-sided), by bisection."""
    low, high = 0.0, 1.0
    while t_two_sided(high, freedom) > level:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if t_two_sided(middle, freedom) > level else (low, middle)
    return (low + high) / 2


def _sample(values, name):
    values = np.asarray(values, float).ravel()
    if len(values) < 2:
        raise MeasurementError(f"{name}: {len(values)} values, at least 2 are needed for a spread")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: a value is not finite")
    return values


def welch(first, second):
    """Welch's t, its degrees of freedom and the two-sided p of equal means."""
    error = np.var(first, ddof=1) / len(first) + np.var(second, ddof=1) / len(second)
    if not error > 0:
        raise MeasurementError("both samples are constant, so their means cannot be compared")
    t = (np.mean(first) - np.mean(second)) / math.sqrt(error)
    freedom = error ** 2 / ((np.var(first, ddof=1) / len(first)) ** 2 / (len(first) - 1)
                            + (np.var(second, ddof=1) / len(second)) ** 2 / (len(second) - 1))
    return float(t), float(freedom), t_two_sided(t, freedom)


def f_test(first, second):
    """The ratio of the two sample variances, and the two-sided p of equal variances."""
    first_variance, second_variance = np.var(first, ddof=1), np.var(second, ddof=1)
    if not (first_variance > 0 and second_variance > 0):
        raise MeasurementError("a sample is constant, so the spreads cannot be compared")
    ratio = first_variance / second_variance
    upper = f_upper(ratio, len(first) - 1, len(second) - 1)
    return float(ratio), min(1.0, 2 * min(upper, 1 - upper))


def detectable(model, transistors, seeds=SEEDS, level=LEVEL):
    """The smallest mean difference (dB) that Welch's test on `seeds` transistor seeds shows at `level`,
    with the spreads observed: the critical t times the standard error of the difference."""
    model_error = np.var(model, ddof=1) / len(model)
    seed_error = np.var(transistors, ddof=1) / seeds
    freedom = (model_error + seed_error) ** 2 / (model_error ** 2 / (len(model) - 1) + seed_error ** 2 / (seeds - 1))
    return t_quantile(level, freedom) * math.sqrt(model_error + seed_error)


def compare(model, transistors):
    """Every figure of the comparison, by name."""
    model, transistors = _sample(model, "model draws"), _sample(transistors, "transistor seeds")
    t, freedom, t_p = welch(model, transistors)
    ratio, f_p = f_test(model, transistors)
    return {
        "model_draws": len(model),
        "model_mean_db": float(np.mean(model)),
        "model_spread_db": float(np.std(model, ddof=1)),
        "transistor_seeds": len(transistors),
        "transistor_mean_db": float(np.mean(transistors)),
        "transistor_spread_db": float(np.std(transistors, ddof=1)),
        "mean_difference_db": float(np.mean(model) - np.mean(transistors)),
        "welch_t": t,
        "welch_freedom": freedom,
        "welch_p": t_p,
        "variance_ratio": ratio,
        "f_p": f_p,
        f"detectable_difference_{SEEDS}_seeds_db": detectable(model, transistors),
    }


def read_draws(path):
    """The SNDRs of a draws.txt; a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            values.append(float(text))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{line.strip()}' is not an SNDR") from None
    if not values:
        raise MeasurementError(f"{path}: no draws")
    return _sample(values, str(path))


def read_sigmas(path):
    """The pooled sigmas of a model bench's sigmas.txt; a missing, garbled or incomplete file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 4 or words[0] in found:
            raise MeasurementError(f"{path}:{number}: '{line.strip()}' is not one sigma's row")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{words[1]}' is not a sigma") from None
    names = {item.name for item in fields(model.Sigmas)}
    if set(found) != names:
        raise MeasurementError(f"{path}: sigmas of {', '.join(sorted(found)) or 'nothing'}, not of "
                               f"{', '.join(sorted(names))}")
    return model.Sigmas(**found)


def record_draws(model_folder, cycles, count=DRAWS, seed=DRAW_SEED):
    """SNDR (dB) of the model's draws on the 256-clock record of `cycles` cycles, without noise."""
    p = dynamic_parameters(model_folder)
    sigmas = read_sigmas(Path(model_folder) / "sigmas.txt")
    return model.draws_sndr(p, sigmas, count, seed, samples=RECORD_SAMPLES, cycles=cycles)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        own = Path(argv[1]).is_dir()
        given = argv[3:] if own else argv[2:]
        try:
            transistors = [float(value) for value in given]
        except ValueError:
            raise MeasurementError(f"transistor SNDRs {' '.join(given)} are not all numbers") from None
        if own:
            try:
                cycles = int(argv[2])
            except ValueError:
                raise MeasurementError(f"{argv[2]} is not a whole number of cycles") from None
            drawn = record_draws(argv[1], cycles)
        else:
            drawn = read_draws(argv[1])
        figures = compare(drawn, transistors)
    except MeasurementError as error:
        print(f"error: draws: {error}", file=sys.stderr)
        return 1
    post.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
