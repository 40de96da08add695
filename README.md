# quefold

quefold is a 6-bit, 50 MS/s folding-interpolation ADC on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C).
It serves the monitor path of a radar sensor, where an AGC loop and an interference detector take one
Nyquist-rate sample every 20 ns. The input is 1 Vpp differential about the ladder midpoint of 1.20 V, so one
LSB is 15.625 mV.

Sixteen quad-input preamps and one dummy are averaged by a resistor ring that closes with a crossed pair of
resistors (Moebius-band averaging). The dummy sits one preamp spacing below the bottom of the range, so the
count is odd and every preamp sees a symmetric neighbour without extra dummies outside the range. Four folders
of folding rate 4 feed a plain resistive interpolation ring of rate 4, whose 16 fine signals go through fine
amplifiers to StrongARM latches. The amplifiers keep the latches' kickback off the ring and divide the latch
offset by their gain. The even ladder taps, which carry the preamps' references, are decoupled by about
10.8 pF each. Three coarse latches compare the input, delayed by an RC of about 2.4 ns to match the fine
path, with ladder taps, and a SystemVerilog encoder turns the cyclic fine code and the coarse code into
binary.

```
 VINP/VINN --+--------------------------------------------------+
             |                                                  |
 VREFP -[ladder, 32 units]- VREFN                               v
          | 33 taps, 10.8 pF on each even tap           [RC delay, 2.4 ns]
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

The figures below come from `signoff run` on both configurations as `.ci/run` runs them (`make signoff`), on
commit 40eb309 in a fresh clone with an empty HOME, on 2026-12-22 (the run took 62.5 minutes). Both runs
ended SIGNOFF PASS, and every row of the specification and of the project was met at its corners. The four
planted faults were caught: the bias without its start-up branch, an averaging resistor wired to the wrong
neighbour in the layout, a fold index that wraps in the encoder, and a closing resistor equal to the
averaging one, which the model's SNDR row catches. The column "from" says what was simulated: the extracted
preamp array with every other block from its schematic and estimated wires between blocks (the benches
static, ramp, sine and sndr; signoff labels these rows "met on the schematic", and `signoff/pending` holds
that as a tool row), schematics alone, the error model fitted from block decks of the same run, or the
encoder's RTL and routed netlist. The datasheet (`doc/datasheet.md`) has every figure with its conditions.

| figure | from | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| DNL, largest (LSB) | extracted array | 0.5 | 0.107 | 0.162 | 0.175 |
| INL, largest, endpoint fit (LSB) | extracted array | 0.75 | 0.165 | 0.246 | 0.284 |
| code 1 and code 62 width error (LSB) | extracted array | 0.2 | 0.105 | 0.084 | 0.175 |
| largest transition error, absolute (LSB) | extracted array | | 0.31 | 0.39 | 0.17 |
| transition shift at +20 mV common mode (LSB) | extracted array | | 0.055 | 0.070 | 0.048 |
| slope at the fine crossings (V/V at the ring) | extracted array | | 1.07 to 1.29 | 0.89 to 1.19 | 1.21 to 1.50 |
| worst transition sigma, 20 draws (LSB) | extracted array | 0.167 | 0.092 (t57) | | |
| array alone, INL of its 17 crossings (LSB) | extracted array alone | 0.75 | 0.044 | 0.162 | 0.274 |
| fine comparator offset sigma, 20 draws (mV) | schematic | 2.5 | 2.18 | | |
| fine comparator offset without mismatch (mV) | schematic | 0.5 | 0.1 | 0.1 | 0.1 |
| ramp, largest code error (LSB) | extracted array | 1 | 1 | | |
| near-Nyquist sine, largest code error (LSB) | extracted array | 1 | 1 | 1 | 1 |
| near-Nyquist sine, rms code error (LSB) | extracted array | | 0.47 | 0.52 | 0.42 |
| transistor SNDR, 24.80 MHz, 256 clocks (dB) | extracted array | 35 | 36.14 | 35.79 | 36.16 (recorded) |
| transistor SFDR, same record (dB) | extracted array | stretch 44 | 44.06 | 43.38 | 43.31 (recorded) |
| power, VDD x (supply + ladder current) (mW) | extracted array | 10 (stretch 6) | 5.97 | 4.23 | 9.13 |
| bias start-up, settling (us) | schematic | 10 | 0.90 | 1.22 | 0.69 |
| SNDR, 24.93 MHz, 2048 samples (dB) | model | 34 | 35.8 | 35.4 | 35.6 |
| SFDR, same record (dB) | model | stretch 44 | 45.3 | 43.9 | 43.7 |
| SNDR, worst of 200 draws (dB) | model | 34 | 35.3 | 34.8 | 35.2 |
| same, every sigma one standard error higher (dB) | model | | 35.1 | 34.4 | 35.0 |
| ENOB (bits) | model | | 5.65 | 5.58 | 5.62 |
| Walden figure of merit (fJ/step) | model | | 2377 | 1770 | 3703 |
| agreement with the transistors' .dc transitions, rms (LSB) | model | 0.15 | 0.049 | 0.050 | 0.041 |
| encoder testbench mismatches | RTL | 0 | 0 | | |
| encoder outputs unknown after reset | RTL | 0 | 0 | | |
| encoder flow violations | routed | 0 | 0 | | |
| encoder worst slack at the slow and fast corners, 20 ns, 5% derate (ns) | routed | 0 | 0.35, 0.31 | | |

The transistor SNDR and SFDR come from the `sndr` bench, 127 cycles in 256 clocks at -0.03 dBFS on the whole
converter with the encoder, without mismatch or noise. Its rows are held at tt and slow_cold, because a
record takes about 25 minutes a corner; the fast_hot figures come from the same bench in the run above,
made before the rows were narrowed, and are recorded, not held. On the same record the model reads 36.27
and 46.85 dB at tt and 36.00 and 44.49 dB at slow_cold (the records "Model against the transistor SNDR
record", `make model-sndr` on c679b23, whose circuit is that of 40eb309). The SFDR stretch rows of the
transistors and of the model miss 44 dB at slow_cold and fast_hot, and stand on the pending list with the
near-Nyquist goal. Power is judged at tt only and now meets the 6 mW stretch row. The comparator rows and
the transistor and draws rows are the project's own. The model's figures carry noise estimated from .noise,
since ngspice has no periodic noise analysis. The drawn array has no DRC error in KLayout or Magic and
matches its schematic in LVS.

## Use

Two commands do everything on a fresh machine, from the project folder. The first converts the near-Nyquist
sine at the typical corner and prints what it measured; the second is the whole test.

```
make sine
make test
```

`make test` draws the preamp array with Magic (`make layout`, GDS under `build/`), runs the measurement tests
(pytest), then `signoff run` whole on every configuration in `signoff/` (`quefold.toml` for the converter,
`preamp_array.toml` for the drawn array) side by side, prints each one's log when both have ended, and prints
`signoff/pending`. CI runs `.ci/run`, which installs the
Python packages and calls `make test`.

Longer runs stay outside CI and write their records under `doc/records/`, met or not:

| target | what it runs |
|---|---|
| `make mismatch200` | `static` and `latch_offset` over 200 draws at tt |
| `make mismatch200-comparator` | `latch_offset` alone over 200 draws at tt |
| `make crossings` | `static`, `startup` and `latch_offset` at the corners between the extremes (`signoff/crossings/crossings.toml`, read by `signoff sim` only) |
| `make ramp-agreement CORNER=fast_hot` | `static` and `ramp` at one corner, and the ramp's codes against those that its .dc transitions predict |
| `make model-sine CORNER=tt` | `model` and `sine` at one corner, and the model's codes for the sine bench's own 100 samples against the transistors' |
| `make model-sndr CORNER=tt` | `model` and `sndr` at one corner, and the model's SNDR, SFDR, HD3 and error map on the sndr bench's own record beside the transistors' |
| `make sndr-record ATTEMPT=name` | `sndr` at the three corners, kept as a named attempt at the near-Nyquist figures |
| `make layout-plot` | the PNG of the drawn array in `doc/` |
| `make plots` | the datasheet's other PNGs in `doc/`, from the tables of the last `signoff run` of `quefold.toml` |

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 with
its XSPICE code models, Icarus Verilog (d_cosim runs the encoder on Icarus), Magic with the SKY130 PDK under
`$PDK_ROOT`, KLayout and netgen (which signoff runs for DRC and LVS), Yosys and OpenROAD with the stock
OpenROAD flow under `$FLOW_HOME` (the encoder's flow), and Python 3 with NumPy, matplotlib and pytest. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every
failure on the pending list, `signoff/pending`, which states the reason for each open row.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE on nfet_01v8, pfet_01v8 and res_high_po; `quefold.spice` is the top and holds the index maps |
| `layout/` | the Magic script that draws the preamp array, and the script of its PNG |
| `rtl/` | the encoder, its d_cosim wrapper and its two Icarus testbenches |
| `benches/` | plain ngspice decks: `static`, `startup`, `ramp`, `sine`, `sndr`, `latch_offset`, `array`, the shared supply and clock lines, and the d_cosim fragment; `benches/model/` holds the error model's block decks |
| `quefold/` | the measurements: transitions to DNL, INL, code widths and slopes, the array's crossings, code error with one fitted delay, the spectrum of a code record, ramp against .dc agreement, power, and the record writer; the error model (`model.py`), its fits (`fit.py`), its bench (`model_bench.py`) and deck runner (`spice.py`); the reader of the flow's reports |
| `flow/` | the encoder's OpenROAD flow: its configuration, constraints, a per-corner report hook and the make fragment with `flow` and `flow-check` |
| `tests/` | pytest tests of the measurements and the model, the inputs that they read (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `signoff/` | the two configurations, the copies of the locked limits (among them those of the drawn ring and folder that are not built yet), the crossing corners, and the pending list |
| `doc/` | datasheet, design notes, design review, plots, and the records of runs made outside CI (`doc/records/`) |
