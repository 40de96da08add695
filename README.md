# quefold

quefold is a 6-bit, 50 MS/s folding-interpolation ADC on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C).
It serves the monitor path of a radar sensor, where an AGC loop and an interference detector take one
Nyquist-rate sample every 20 ns. The input is 1 Vpp differential about the ladder midpoint of 1.20 V, so one
LSB is 15.625 mV.

Sixteen quad-input preamps and one dummy are averaged by a resistor ring that closes with a crossed pair of
resistors (Moebius-band averaging). The dummy sits one preamp spacing below the bottom of the range, so the
count is odd and every preamp sees a symmetric neighbour without extra dummies outside the range. Four folders
of folding rate 4 feed a plain resistive interpolation ring of rate 4, whose 16 fine signals go through fine
amplifiers (gain about 4.5) to StrongARM latches. The amplifiers keep the latches' kickback off the ring and
divide the latch offset by their gain. Three coarse latches compare the input, delayed by an RC of about
1.5 ns to match the fine path, with ladder taps, and a SystemVerilog encoder turns the cyclic fine code and
the coarse code into binary.

```
 VINP/VINN --+--------------------------------------------------+
             |                                                  |
 VREFP -[ladder, 32 units]- VREFN                               v
          | 33 taps                                     [RC delay, 1.5 ns]
          v                                                     |
 [16 quad preamps + dummy, Moebius averaging ring]              |
          | 16 outputs + dummy                                  |
          v                                                     |
 [4 folders, rate 4; the dummy is folder 3's fifth pair]        |
          | F0..F3, -F0..-F3                                    |
          v                                                     |
 [interpolation ring, 32 equal resistors] -> 16 fine signals    |
          v                                                     v
 [16 fine amplifiers]                                   [3 coarse latches]
          v                                                     |
 [16 fine StrongARM latches] --- F[15:0] ---> [encoder] <--- C[2:0]
 CLK -> [clock driver] -> latches              DOUT[5:0], one cycle of latency
 [constant-gm bias with start-up] -> NB (every tail)
```

## Results

The figures below come from `signoff run signoff/quefold.toml` as `.ci/run` ran it on commit ad8579a, in a
fresh clone, on 2026-12-21. Every figure is from the schematic netlists (transistors with junction areas and
estimated wire loads). No block has a layout yet. The run ended SIGNOFF OPEN: every row that it judged was met,
and the rows still open (the error model and the encoder's flow) are on the pending list with the parts not
built yet.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| DNL, largest (LSB) | 0.5 | 0.15 | 0.21 | 0.19 |
| INL, largest, endpoint fit (LSB) | 0.75 | 0.23 | 0.27 | 0.32 |
| code 1 width error (LSB) | 0.2 | 0.137 | 0.123 | 0.186 |
| code 62 width error (LSB) | 0.2 | 0.137 | 0.123 | 0.186 |
| largest transition error, absolute (LSB) | | 0.35 | 0.43 | 0.20 |
| transition shift at +20 mV common mode (LSB) | | 0.057 | 0.073 | 0.049 |
| worst transition sigma, 20 draws (LSB) | 0.167 | 0.098 (t27) | | |
| ramp, largest code error (LSB) | 1 | 1 | | |
| ramp, over-range samples not clamped | | 0 | | |
| ramp, codes not seen at 0.88 LSB a clock | | 2 | | |
| near-Nyquist sine, largest code error (LSB) | 1 | 1 | 1 | 1 |
| near-Nyquist sine, rms code error (LSB) | | 0.35 | 0.35 | 0.63 |
| power, VDD x (supply + ladder current) (mW) | 10 (stretch 6) | 5.49 | 3.95 | 8.29 |
| bias start-up, settling (us) | 10 | 0.90 | 1.22 | 0.69 |
| bias current, final (uA) | | 41.8 | 29.6 | 63.0 |
| encoder testbench mismatches | 0 | 0 | | |
| encoder outputs unknown after reset | 0 | 0 | | |

Power is judged at tt only. The mismatch figure carries transistor mismatch only, because res_high_po draws no
per-instance mismatch in these runs. The model rows (SNDR, SFDR, agreement with `static`) and the flow rows
have no bench yet.

## Use

Two commands do everything on a fresh machine, from the project folder. The first converts the near-Nyquist
sine at the typical corner and prints what it measured; the second is the whole test.

```
make sine
make test
```

`make test` draws the preamp array with Magic (`make layout`, GDS under `build/`), runs the measurement tests
(pytest), then `signoff run` whole on every configuration in `signoff/` (`quefold.toml` for the converter,
`preamp_array.toml` for the drawn array), and prints `signoff/pending`. CI runs `.ci/run`, which installs the
Python packages and calls `make test`.

Longer runs stay outside CI and write their records under `doc/records/`, met or not:

| target | what it runs |
|---|---|
| `make mismatch200` | `static` and `latch_offset` over 200 draws at tt |
| `make crossings` | `static`, `startup` and `latch_offset` at the corners between the extremes (`signoff/crossings/crossings.toml`, read by `signoff sim` only) |
| `make ramp-agreement CORNER=fast_hot` | `static` and `ramp` at one corner, and the ramp's codes against those that its .dc transitions predict |
| `make layout-plot` | the PNG of the drawn array in `doc/` |

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 with
its XSPICE code models, Icarus Verilog (d_cosim runs the encoder on Icarus), Magic with the SKY130 PDK under
`$PDK_ROOT`, KLayout and netgen (which signoff runs for DRC and LVS), and Python 3 with NumPy, matplotlib and
pytest. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every
failure on the pending list, `signoff/pending`, which states the reason for each open row.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE on nfet_01v8, pfet_01v8 and res_high_po; `quefold.spice` is the top and holds the index maps |
| `layout/` | the Magic script that draws the preamp array, and the script of its PNG |
| `rtl/` | the encoder, its d_cosim wrapper and its two Icarus testbenches |
| `benches/` | plain ngspice decks: `static`, `startup`, `ramp`, `sine`, `latch_offset`, `array`, the shared supply and clock lines, and the d_cosim fragment |
| `quefold/` | the measurements: transitions to DNL, INL, code widths and slopes, the array's crossings, code error with one fitted delay, ramp against .dc agreement, power, and the record writer |
| `tests/` | pytest tests of the measurements, and the planted faults (`tests/faults/`) |
| `signoff/` | the two configurations, the copies of the locked limits, the crossing corners, and the pending list |
| `doc/` | datasheet, design notes, design review, plots, and the records of runs made outside CI (`doc/records/`) |
