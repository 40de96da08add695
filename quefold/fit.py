"""Model parameters from the block decks' tables."""

import numpy as np

from . import MeasurementError
from . import model
from .waveforms import read_table

ITERATIONS = 60


def fit_tanh(x, y, with_constant=False):
    """a, c, w (and b) of y = a tanh((x - c) / w) (+ b) by damped Gauss-Newton from the zero crossing.

    The crossing must lie inside the sweep; a fit that does not settle fails.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 8:
        raise MeasurementError("a tanh fit needs one sweep and one signal of equal length, 8 points or more")
    level = np.median(y) if with_constant else 0.0
    sign = np.sign(y[-1] - y[0])
    above = np.nonzero(np.diff(np.sign(y - level)) != 0)[0]
    if sign == 0 or len(above) == 0:
        raise MeasurementError("the signal does not cross its middle within the sweep")
    i = above[np.argmin(np.abs(above - len(x) // 2))]
    centre = x[i] - (y[i] - level) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    amplitude = sign * (np.max(y) - np.min(y)) / 2
    slope = np.max(np.abs(np.gradient(y, x)))
    values = np.array([amplitude, centre, abs(amplitude) / slope, level])
    count = 4 if with_constant else 3
    damping = 1e-3
    error = None
    for _ in range(ITERATIONS):
        a, c, w, b = values
        t = np.tanh((x - c) / w)
        residual = a * t + (b if with_constant else 0.0) - y
        derivative = a * (1 - t ** 2) / w
        jacobian = np.column_stack([t, -derivative, -derivative * (x - c) / w, np.ones_like(x)])[:, :count]
        error = float(residual @ residual)
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ residual)
        trial = values.copy()
        trial[:count] += step
        if trial[2] > 0:
            t = np.tanh((x - trial[1]) / trial[2])
            new = trial[0] * t + (trial[3] if with_constant else 0.0) - y
            if new @ new < error:
                values, damping = trial, damping / 3
                if abs(error - new @ new) <= 1e-12 * max(error, 1e-30):
                    break
                continue
        damping *= 4
        if damping > 1e8:
            break
    scale = max(np.max(np.abs(y - (values[3] if with_constant else 0))), 1e-30)
    if not np.all(np.isfinite(values)) or values[2] <= 0 or np.sqrt(error / len(x)) > 0.05 * scale:
        raise MeasurementError(f"the tanh fit did not settle (rms residual {np.sqrt(error / len(x)):.3g})")
    return tuple(float(v) for v in values[:count])


def ladder(table):
    """T_0 .. T_32 from the ladder deck's operating point."""
    names = ["v(vrefn)", *[f"v(t{j:02d})" for j in range(1, 32)], "v(vrefp)"]
    data = read_table(table, names, least=1)
    taps = np.array([data[name][0] for name in names])
    if np.any(np.diff(taps) <= 0):
        raise MeasurementError(f"{table}: the ladder taps do not rise")
    return taps


ARRAY_COLUMNS = ["outd", *[f"out{i}" for i in range(model.PREAMPS)]]
INJECTED = {"iinjd": 0, "iinj7": 8, "iinj15": 16}


def network(folder):
    """G_L, G_A and G_C from the array's output impedance columns: G(g) z_k = e_k, least squares in g."""
    rows, right = [], []
    basis = [model.conductance(1, 0, 0), model.conductance(0, 1, 0), model.conductance(0, 0, 1)]
    columns = ["zd", *[f"z{i}" for i in range(model.PREAMPS)]]
    for source, node in INJECTED.items():
        data = read_table(folder / f"network_{source}", columns, least=1)
        z = np.array([data[name][0] for name in columns])
        rows.append(np.column_stack([b @ z for b in basis]))
        unit = np.zeros(model.NODES)
        unit[node] = 1.0
        right.append(unit)
    g, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(right), rcond=None)
    if np.any(g <= 0):
        raise MeasurementError(f"the array's output network fits a conductance that is not positive ({g})")
    return tuple(float(v) for v in g)


def array(folder, taps, g):
    """A_i, L_i and x_i of every node from the array sweep: I = G V, then one tanh a node."""
    data = read_table(folder / "array.txt", ["vd", *ARRAY_COLUMNS, "common"])
    vd = data["vd"]
    currents = model.conductance(*g) @ np.array([data[name] for name in ARRAY_COLUMNS])
    fits = np.array([fit_tanh(vd, current) for current in currents])
    offset = fits[:, 1] - model.references(taps)
    return fits[:, 0], fits[:, 2], offset, float(np.mean(data["common"]))


def folder(where):
    """B_mp, Λ_mp and φ_mp of the pairs of the deck's four folders (rows m): J_mp = v_out / Z_f, one tanh (with
    the held pairs' constant) a pair."""
    z = read_table(where / "network", ["z"], least=1)["z"][0]
    if not z > 0:
        raise MeasurementError(f"{where}: the folder's output impedance is not positive")
    shape = (model.FOLDERS, model.PAIRS)
    amplitude, width, phase = np.empty(shape), np.empty(shape), np.empty(shape)
    outputs = [f"out{index}" for index in range(model.FOLDERS)]
    for pair in range(model.PAIRS):
        data = read_table(where / f"pair{pair}", ["u", *outputs])
        for index, name in enumerate(outputs):
            a, c, w, _ = fit_tanh(data["u"], data[name] / z, with_constant=True)
            if np.sign(a) != model.PAIR_SIGN[pair]:
                raise MeasurementError(f"folder {index} pair {pair} turns the wrong way for its place in the fold")
            amplitude[index, pair], width[index, pair], phase[index, pair] = abs(a), w, c
    return amplitude, width, phase


def ring(where):
    """W_jm: fine signal j for a unit current into folder m's outputs."""
    names = [f"w{j}" for j in range(model.FINE_SIGNALS)]
    weights = np.empty((model.FINE_SIGNALS, model.FOLDERS))
    for folder_index in range(model.FOLDERS):
        data = read_table(where / f"weights{folder_index}", names, least=1)
        weights[:, folder_index] = [data[name][0] for name in names]
    return weights


def pooled_sigma(deviations, fitted=0):
    """σ of identical devices from their deviations off nominal, pooled: sqrt(sum d^2 / ν) with ν the count less
    the `fitted` means taken out of them beforehand. Returns σ and ν."""
    deviations = np.asarray(deviations, float).ravel()
    freedom = len(deviations) - fitted
    if freedom < 2:
        raise MeasurementError(f"{len(deviations)} deviations with {fitted} fitted leave too few to pool a sigma")
    if not np.all(np.isfinite(deviations)):
        raise MeasurementError("a deviation is not finite")
    return float(np.sqrt(np.sum(deviations ** 2) / freedom)), freedom


def sigma_uncertainty(freedom):
    """Relative standard error of a sigma pooled over ν degrees of freedom of a normal draw, 1 / sqrt(2 ν)."""
    return 1 / np.sqrt(2 * freedom)


def ladder_units(taps, drawn_taps):
    """Each unit's relative deviation in a drawn ladder, from the tap differences against the nominal ones. The
    ladder is driven between fixed ends, so each ratio is taken against their mean, which leaves ν = 31."""
    taps, drawn_taps = np.asarray(taps, float), np.asarray(drawn_taps, float)
    if taps.shape != (model.TAPS,) or drawn_taps.shape != (model.TAPS,):
        raise MeasurementError(f"ladder units need {model.TAPS} taps of each ladder")
    ratio = np.diff(drawn_taps) / np.diff(taps)
    if not np.all(ratio > 0):
        raise MeasurementError("a drawn ladder unit is not positive")
    return ratio / np.mean(ratio) - 1
