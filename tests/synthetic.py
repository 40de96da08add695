"""Fine signals and converter outputs with known answers, for the measurement tests."""

import numpy as np

from quefold import LSB, codes, post, transitions

EDGE = 0.4


def fine_signals(vd, shifts=None):
    """16 piecewise-linear fine signals whose crossings lie at the ideal transitions plus `shifts` (k: LSB)."""
    shifts = shifts or {}
    rows = []
    for signal in range(transitions.FINE_SIGNALS):
        places, slopes = [], []
        for k in range(-40, 105):
            if transitions.crossing_of(k)[0] == signal:
                places.append(transitions.ideal(k) + shifts.get(k, 0.0) * LSB)
                slopes.append(1.0 if transitions.crossing_of(k)[1] else -1.0)
        points, values = [], []
        for place, slope in zip(places, slopes):
            points += [place - EDGE * LSB, place, place + EDGE * LSB]
            values += [-slope * EDGE, 0.0, slope * EDGE]
        rows.append(np.interp(vd, points, values))
    return np.array(rows)


def sweep(step=1e-3):
    return np.arange(-0.6, 0.6 + step / 2, step)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def converter_table(path, vd_of_time, delay, extra=None, clocks=90, spoil=None):
    time = np.arange(0, clocks * 20e-9, 50e-12)
    edges = np.arange(0, clocks) * 20e-9
    corners = np.sort(np.concatenate([edges - 50e-12, edges + 50e-12, edges + 10e-9 - 50e-12, edges + 10e-9 + 50e-12]))
    clock = np.interp(time, corners, np.tile([0.0, 1.8, 1.8, 0.0], clocks))
    code = codes.quantize(vd_of_time(edges - delay + post.SAMPLE_AFTER_EDGE))
    if spoil:
        code = spoil(edges, code)
    columns = {"time": time, "vd": vd_of_time(time), "clk": clock}
    write_table(path, columns | (extra(time) if extra else {}))
    lines = ["$timescale 1 fs $end"] + [f"$var wire 1 {chr(33 + bit)} encoder_d{bit} $end" for bit in range(6)]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{chr(33 + bit)}" for bit in range(6)] + ["$end"]
    for edge, value in zip(edges, code):
        lines.append(f"#{round((edge + 1e-9) * 1e15)}")
        lines += [f"{(value >> bit) & 1}{chr(33 + bit)}" for bit in range(6)]
    path.with_suffix(".vcd").write_text("\n".join(lines) + "\n")
