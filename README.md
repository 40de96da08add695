# quefold

quefold is a 6-bit, 50 MS/s folding-interpolation ADC on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C).
It serves the monitor path of a radar sensor, where an AGC loop and an interference detector take one
Nyquist-rate sample every 20 ns. The input is 1 Vpp differential about the ladder midpoint of 1.20 V, so one
LSB is 15.625 mV.

Sixteen quad-input preamps and one dummy are averaged by a resistor ring that closes with a crossed pair of
resistors (Moebius-band averaging). The dummy sits one preamp spacing below the bottom of the range, so the
count is odd and every preamp sees a symmetric neighbour without extra dummies outside the range. Four folders
of folding rate 4 feed a plain resistive interpolation ring of rate 4, whose 16 fine signals go to StrongARM
latches. Three coarse latches compare the input with ladder taps directly, and a SystemVerilog encoder turns
the cyclic fine code and the coarse code into binary.

```
 VINP/VINN --+--------------------------------------------------+
             |                                                  |
 VREFP -[ladder, 32 units]- VREFN                               |
          | 33 taps                                             |
          v                                                     v
 [16 quad preamps + dummy, Moebius averaging ring]      [3 coarse latches]
          | 16 outputs + dummy                                  |
          v                                                     |
 [4 folders, rate 4; the dummy is folder 3's fifth pair]        |
          | F0..F3, -F0..-F3                                    |
          v                                                     |
 [interpolation ring, 32 equal resistors] -> 16 fine signals    |
          v                                                     v
 [16 fine StrongARM latches] --- F[15:0] ---> [encoder] <--- C[2:0]
 CLK -> [clock driver] -> latches              DOUT[5:0], 1.5 cycles of latency
 [constant-gm bias with start-up] -> NB (every tail)
```

## Results

RESULTS

## Use

Two commands do everything on a fresh machine, from the project folder. The first converts the near-Nyquist
sine at the typical corner and prints what it measured; the second is the whole test.

```
make sine
make test
```

`make test` runs the measurement tests (pytest), then `signoff run` whole on every configuration in
`signoff/`, and prints `signoff/pending`. CI runs `.ci/run`, which installs the Python packages and calls
`make test`.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 with
its XSPICE code models and Icarus Verilog (d_cosim runs the encoder on Icarus), and Python 3 with NumPy and
pytest. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every
failure on the pending list, `signoff/pending`, which states the reason for each open row.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE on nfet_01v8, pfet_01v8 and res_high_po; `quefold.spice` is the top and holds the index maps |
| `rtl/` | the encoder, its d_cosim wrapper and its two Icarus testbenches |
| `benches/` | plain ngspice decks: `static`, `startup`, `ramp`, `sine`, and the d_cosim fragment |
| `quefold/` | the measurements: transitions to DNL, INL and code widths, code error with one fitted delay, power |
| `tests/` | pytest tests of the measurements |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | datasheet, design notes, design review |
