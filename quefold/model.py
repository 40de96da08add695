"""Error model of the converter, in the symbols of the design notes' error-model section.

Differential quantities throughout: a preamp's or a folder pair's current is the current that it steers into
its positive output, and a node's voltage is its positive side less its negative side.
"""

import json
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from . import CODES, LSB, MeasurementError
from .spectrum import spectrum
from .transitions import FINE_SIGNALS, crossing_of, crossings

PREAMPS = 16
NODES = PREAMPS + 1
FOLDERS = 4
PAIRS = 5
TAPS = 33
PAIR_SIGN = np.array([1, -1, 1, -1, 1])
SAMPLES = 2048
CYCLES = 1021
RATE = 50e6
AMPLITUDE = CODES // 2 * LSB * 10 ** (-0.03 / 20)
PHASE = 0.1
IDEAL_SNDR_DB = 6.02 * 6 + 1.76
GRID = np.arange(-0.6, 0.6 + 1e-9, 0.25e-3)
RING_NODES = 2 * FINE_SIGNALS
RING_STEP = 4


@dataclass
class Parameters:
    """Fitted or drawn values of every block at one corner.

    taps      T_0 .. T_32, the ladder taps (V), T_0 = VREFN and T_32 = VREFP
    amplitude A_i, range L_i, offset x_i of node i (0 the dummy, i + 1 preamp i): I_i = A_i tanh((v_d - r_i - x_i) / L_i)
    g_load, g_average, g_closure   G_L of each node, G_A between neighbours, G_C of the crossed closure (S)
    pair_amplitude B_p, pair_range Λ_p, pair_phase φ_p of folder pair p: J_p = s_p B_p tanh((u_p - φ_p) / Λ_p),
              the phase either one a pair position or φ_mp of every folder m (rows) and pair p
    weights   W_jm, fine signal j per unit current of folder m (ohm)
    comparator_offset  o_j of fine comparator j at its input (V), 0 for none
    delay_rising, delay_falling  d_k of transition k (s) while the input rises or falls through it, 0 for none
    noise_input  σ_n referred to the converter input (V rms), noise_comparator  σ_c at a comparator input (V rms)
    """

    taps: np.ndarray
    amplitude: np.ndarray
    range: np.ndarray
    offset: np.ndarray
    g_load: float
    g_average: float
    g_closure: float
    pair_amplitude: np.ndarray
    pair_range: np.ndarray
    pair_phase: np.ndarray
    weights: np.ndarray
    comparator_offset: np.ndarray = field(default_factory=lambda: np.zeros(FINE_SIGNALS))
    delay_rising: np.ndarray = field(default_factory=lambda: np.zeros(CODES - 1))
    delay_falling: np.ndarray = field(default_factory=lambda: np.zeros(CODES - 1))
    noise_input: float = 0.0
    noise_comparator: float = 0.0

    def __post_init__(self):
        shapes = {"taps": (TAPS,), "amplitude": (NODES,), "range": (NODES,), "offset": (NODES,),
                  "pair_amplitude": (PAIRS,), "pair_range": (PAIRS,),
                  "pair_phase": (FOLDERS, PAIRS) if np.ndim(self.pair_phase) == 2 else (PAIRS,),
                  "weights": (FINE_SIGNALS, FOLDERS), "comparator_offset": (FINE_SIGNALS,),
                  "delay_rising": (CODES - 1,), "delay_falling": (CODES - 1,)}
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name), float)
            if value.shape != shape:
                raise MeasurementError(f"model parameter {name} has shape {value.shape}, not {shape}")
            if not np.all(np.isfinite(value)):
                raise MeasurementError(f"model parameter {name} is not finite")
            setattr(self, name, value)
        for name in ("g_load", "g_average", "g_closure", "noise_input", "noise_comparator"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise MeasurementError(f"model parameter {name} is not a finite number")
        positive = {"g_load": self.g_load, "g_average": self.g_average, "g_closure": self.g_closure,
                    "range": self.range, "pair_range": self.pair_range, "pair_amplitude": self.pair_amplitude}
        for name, value in positive.items():
            if np.any(np.asarray(value) <= 0):
                raise MeasurementError(f"model parameter {name} must be positive")
        if np.any(np.diff(self.taps) <= 0):
            raise MeasurementError("model parameter taps must rise from T_0 to T_32")


def references(taps):
    """r_i of node i: the dummy compares T_0 with T_32, preamp i compares T_(2i+2) with T_(30-2i)."""
    taps = np.asarray(taps, float)
    preamps = np.arange(PREAMPS)
    return np.concatenate([[taps[0] - taps[32]], taps[2 * preamps + 2] - taps[30 - 2 * preamps]])


def conductance(g_load, g_average, g_closure):
    """G of the averaged array: G_L to ground at every node, G_A along the band, G_C across its crossed ends.

    The closure joins preamp 15's positive output to the dummy's negative one, so its current is
    G_C (v_16 + v_0) and it enters G with a positive sign off the diagonal.
    """
    matrix = g_load * np.eye(NODES)
    for node in range(NODES - 1):
        matrix[node, node] += g_average
        matrix[node + 1, node + 1] += g_average
        matrix[node, node + 1] -= g_average
        matrix[node + 1, node] -= g_average
    last = NODES - 1
    matrix[0, 0] += g_closure
    matrix[last, last] += g_closure
    matrix[0, last] += g_closure
    matrix[last, 0] += g_closure
    return matrix


def preamp_currents(p, vd):
    """I_i(v_d) of every node, rows i = 0 (dummy) .. 16."""
    vd = np.atleast_1d(np.asarray(vd, float))
    centre = references(p.taps) + p.offset
    return p.amplitude[:, None] * np.tanh((vd[None, :] - centre[:, None]) / p.range[:, None])


def array_outputs(p, vd):
    """V = G^-1 I, the differential outputs of the averaged array."""
    return np.linalg.solve(conductance(p.g_load, p.g_average, p.g_closure), preamp_currents(p, vd))


def folder_inputs(p, outputs):
    """u_mp of folder m's pair p: preamps m, m+4, m+8, m+12, then VREFN against VREFP (m < 3) or the dummy
    swapped (m = 3)."""
    inputs = np.empty((FOLDERS, PAIRS, outputs.shape[1]))
    for folder in range(FOLDERS):
        for pair in range(PAIRS - 1):
            inputs[folder, pair] = outputs[1 + folder + 4 * pair]
        inputs[folder, PAIRS - 1] = -outputs[0] if folder == FOLDERS - 1 else p.taps[0] - p.taps[32]
    return inputs


def folder_currents(p, outputs):
    """J_m = sum over p of s_p B_p tanh((u_mp - φ_mp) / Λ_p), φ_mp = φ_p where every folder shares its phases."""
    inputs = folder_inputs(p, outputs)
    shape = (PAIR_SIGN * p.pair_amplitude)[None, :, None]
    phase = np.broadcast_to(p.pair_phase, (FOLDERS, PAIRS))[:, :, None]
    return np.sum(shape * np.tanh((inputs - phase) / p.pair_range[None, :, None]), axis=1)


def fine_signals(p, vd):
    """f_j = sum over m of W_jm J_m, the ring's 16 differential signals at the comparators."""
    return p.weights @ folder_currents(p, array_outputs(p, vd))


def ring_weights(units, load):
    """W_jm (ohm) of a ring of 32 units R_k, unit k joining N_k and N_k+1, with folder m driving +1 A into
    N_4m and -1 A into N_4m+16, each of which carries the folder's output conductance G_F (S) to ground."""
    units = np.asarray(units, float)
    if units.shape != (RING_NODES,) or np.any(units <= 0):
        raise MeasurementError(f"a ring needs {RING_NODES} positive units")
    matrix = np.zeros((RING_NODES, RING_NODES))
    for unit, resistance in enumerate(units):
        ends = [unit, (unit + 1) % RING_NODES]
        matrix[np.ix_(ends, ends)] += np.array([[1, -1], [-1, 1]]) / resistance
    drives = np.arange(0, RING_NODES, RING_STEP)
    matrix[drives, drives] += load
    currents = np.zeros((RING_NODES, FOLDERS))
    for folder in range(FOLDERS):
        currents[RING_STEP * folder, folder] = 1
        currents[RING_STEP * folder + FINE_SIGNALS, folder] = -1
    nodes = np.linalg.solve(matrix, currents)
    return nodes[:FINE_SIGNALS] - nodes[FINE_SIGNALS:]


def regraded(weights, ratio):
    """W_jm of the same ring with the unit beside each folder output `ratio` times the two between, and
    every four-unit step kept at its total. The inner nodes carry no dc load, so the folder outputs keep
    their voltages and the inner nodes divide between them: node 1 of a step sits w = ratio / (2 ratio + 2)
    of the way to the next folder output, node 2 halfway. The rows may as well be the fine signals of a .dc
    sweep, one column a point."""
    weights = np.asarray(weights, float)
    if weights.ndim != 2 or weights.shape[0] != FINE_SIGNALS or ratio <= 0:
        raise MeasurementError("regrading needs rows of the 16 fine signals and a positive ratio")
    nodes = np.vstack([weights, -weights])
    share = ratio / (2 * ratio + 2)
    graded = nodes.copy()
    for step in range(RING_NODES // RING_STEP):
        start, end = nodes[RING_STEP * step], nodes[(RING_STEP * (step + 1)) % RING_NODES]
        for offset, w in ((1, share), (2, 0.5), (3, 1 - share)):
            graded[RING_STEP * step + offset] = (1 - w) * start + w * end
    return graded[:FINE_SIGNALS]


def transitions(p, grid=GRID):
    """t_1 .. t_63 (V) and each one's signed slope df_j/dv_d (V/V), from the zero crossings of the model's
    fine signals on a fine grid, refined by one Newton step."""
    fine = fine_signals(p, grid)
    levels, slopes = np.empty(CODES - 1), np.empty(CODES - 1)
    for k in range(1, CODES):
        signal, rising = crossing_of(k)
        ideal = (k - CODES // 2) * LSB
        near = [place for place in crossings(grid, fine[signal], rising) if abs(place - ideal) < 8 * LSB]
        if len(near) != 1:
            raise MeasurementError(f"the model's transition t{k:02d} is {'missing' if not near else 'doubled'}")
        step = 1e-6
        around = fine_signals(p, [near[0] - step, near[0], near[0] + step])[signal]
        slope = (around[2] - around[0]) / (2 * step)
        levels[k - 1] = near[0] - around[1] / slope
        slopes[k - 1] = slope
    return levels, slopes


def agreement_lsb(model_levels, transistor_levels):
    """rms of the model's transitions less the transistors' own, over t_1 .. t_63, in LSB."""
    model_levels, transistor_levels = np.asarray(model_levels, float), np.asarray(transistor_levels, float)
    if model_levels.shape != (CODES - 1,) or transistor_levels.shape != (CODES - 1,):
        raise MeasurementError("agreement needs 63 transitions from each side")
    return float(np.sqrt(np.mean((model_levels - transistor_levels) ** 2)) / LSB)


def sine(samples=SAMPLES, cycles=CYCLES, rate=RATE, amplitude=AMPLITUDE, phase=PHASE):
    """The input x(t) of a coherent record and its sampling instants n / f_s."""
    omega = 2 * np.pi * cycles * rate / samples
    return (lambda time: amplitude * np.sin(omega * np.asarray(time) + phase)), np.arange(samples) / rate


def thresholds(levels, slopes, p):
    """t_k + o_j / s_k: where comparator j, deciding high above its own offset o_j, flips transition k."""
    signal = np.array([crossing_of(k)[0] for k in range(1, CODES)])
    return np.asarray(levels, float) + p.comparator_offset[signal] / np.asarray(slopes, float)


def noise_lsb(slopes, p):
    """σ_k = sqrt(σ_n^2 + (σ_c / s_k)^2) of every transition, referred to the input, in LSB."""
    return np.hypot(p.noise_input, p.noise_comparator / np.abs(np.asarray(slopes, float))) / LSB


def codes(levels, slopes, p, signal, instants, seed=1):
    """Output codes at the sampling instants t_n: the count of transitions passed.

    The input rising through threshold θ_nk = t_k + o_j / s_k + σ_k z_nk sets transition k d_k,rising later, and
    falling through it clears the transition d_k,falling later, with z drawn per sample and transition. Where
    the rising delay is the longer one, k is therefore passed at t_n only if both x(t_n - d_k,rising) and
    x(t_n - d_k,falling) lie above θ_nk, and otherwise if either does. An excursion beyond θ_nk that is shorter
    than the two delays differ never flips the transition, as the front end swallows the input's last LSB at
    its peaks. The input is delayed rather than the threshold moved by delay times slope, because the delays
    (about 2 ns) are long enough for the second-order term to reach 1 LSB at 24.93 MHz.
    """
    instants = np.asarray(instants, float)
    generator = np.random.default_rng(seed)
    after_rise = signal(instants[:, None] - p.delay_rising[None, :])
    after_fall = signal(instants[:, None] - p.delay_falling[None, :])
    both = np.where((p.delay_rising >= p.delay_falling)[None, :], np.minimum(after_rise, after_fall),
                    np.maximum(after_rise, after_fall))
    noise = generator.standard_normal((len(instants), CODES - 1)) * (noise_lsb(slopes, p) * LSB)[None, :]
    return np.sum(both > thresholds(levels, slopes, p)[None, :] + noise, axis=1)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def walden_fj(power_w, sndr_db, rate=RATE):
    """P / (2^ENOB f_s) in fJ per conversion step."""
    return power_w / (2 ** enob(sndr_db) * rate) * 1e15


def ideal_parameters():
    """A design with ideal taps, equal preamps and pairs, no averaging and no offsets, for tests. Each fine
    signal's ring weights are the null vector of its folder currents at its own four ideal crossings, so that
    every transition lands on its ideal place."""
    taps = 0.95 + np.arange(TAPS) * LSB
    p = Parameters(taps=taps, amplitude=np.full(NODES, 5e-5), range=np.full(NODES, 0.2), offset=np.zeros(NODES),
                   g_load=1e-4, g_average=1e-12, g_closure=1e-12, pair_amplitude=np.full(PAIRS, 2e-5),
                   pair_range=np.full(PAIRS, 0.1), pair_phase=np.zeros(PAIRS), weights=np.ones((FINE_SIGNALS, FOLDERS)))
    weights = np.empty((FINE_SIGNALS, FOLDERS))
    for signal in range(FINE_SIGNALS):
        places = [(k - CODES // 2) * LSB for k in range(1, CODES) if crossing_of(k)[0] == signal]
        currents = folder_currents(p, array_outputs(p, places)).T
        null = np.linalg.svd(currents)[2][-1]
        rising = [crossing_of(k)[1] for k in range(1, CODES) if crossing_of(k)[0] == signal][0]
        step = folder_currents(p, array_outputs(p, [places[0] + 1e-4])).T[0] @ null
        weights[signal] = null * 1e4 * (1 if (step > 0) == rising else -1)
    return replace(p, weights=weights)


def save(p, path, **notes):
    """The parameters as JSON, with `notes` (such as the generator and the corner) beside them."""
    values = {name: (value.tolist() if isinstance(value, np.ndarray) else value) for name, value in asdict(p).items()}
    Path(path).write_text(json.dumps({**notes, "parameters": values}, indent=1) + "\n")


def load(path):
    """Parameters from a file that `save` wrote; a missing, extra or garbled one fails."""
    path = Path(path)
    try:
        values = json.loads(path.read_text())["parameters"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no model parameters ({error})") from None
    names = {item.name for item in fields(Parameters)}
    missing, extra = names - set(values), set(values) - names
    if missing or extra:
        raise MeasurementError(f"{path}: parameters missing ({', '.join(sorted(missing)) or 'none'}) "
                               f"or unknown ({', '.join(sorted(extra)) or 'none'})")
    try:
        converted = {name: (np.array(value, float) if isinstance(value, list) else value) for name, value in values.items()}
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: a parameter is not numeric ({error})") from None
    return Parameters(**converted)


def with_changes(p, **changes):
    """A copy of the parameters with some replaced, checked again."""
    return replace(p, **changes)


@dataclass
class Sigmas:
    """Mismatch sigmas of the drawn blocks: preamp offset x_i, folder pair phase φ_mp and comparator offset o_j
    (V), and ladder unit (relative)."""

    preamp: float
    pair: float
    ladder: float
    comparator: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                raise MeasurementError(f"mismatch sigma {item.name} = {value} is not a finite number of zero or more")


def ladder_taps(taps, deviations):
    """Taps of a ladder whose units are the nominal ones times 1 + deviation, between the same two ends."""
    taps, deviations = np.asarray(taps, float), np.asarray(deviations, float)
    units = np.diff(taps) * (1 + deviations)
    return taps[0] + (taps[-1] - taps[0]) * np.concatenate([[0.0], np.cumsum(units)]) / np.sum(units)


def draw(p, sigmas, generator):
    """One draw of the converter: fresh ladder units, preamp offsets, folder pair phases and comparator offsets
    from their sigmas, on top of `p`."""
    units = generator.standard_normal(TAPS - 1) * sigmas.ladder
    offsets = generator.standard_normal(NODES) * sigmas.preamp
    phases = generator.standard_normal((FOLDERS, PAIRS)) * sigmas.pair
    comparators = generator.standard_normal(FINE_SIGNALS) * sigmas.comparator
    return with_changes(p, taps=ladder_taps(p.taps, units), offset=p.offset + offsets,
                        pair_phase=np.broadcast_to(p.pair_phase, (FOLDERS, PAIRS)) + phases,
                        comparator_offset=p.comparator_offset + comparators)


def draws_sndr(p, sigmas, count, seed, samples=SAMPLES, cycles=CYCLES):
    """SNDR (dB) of `count` draws of the converter on the coherent record of `cycles` in `samples` clocks,
    each with its own noise, all from one generator seeded with `seed`."""
    if count < 1:
        raise MeasurementError("no draws asked for")
    signal, instants = sine(samples=samples, cycles=cycles)
    generator = np.random.default_rng(seed)
    results = np.empty(count)
    for index in range(count):
        drawn = draw(p, sigmas, generator)
        levels, slopes = transitions(drawn)
        results[index] = spectrum(codes(levels, slopes, drawn, signal, instants, seed=generator), cycles)["sndr_db"]
    return results
