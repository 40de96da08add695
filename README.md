# quefold

quefold is a 6-bit, 50 MS/s folding-interpolation ADC on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C).
It serves the monitor path of a radar sensor, where an AGC loop and an interference detector take one
Nyquist-rate sample every 20 ns. The input is 1 Vpp differential about the ladder midpoint of 1.20 V, so one
LSB is 15.625 mV.

Sixteen quad-input preamps and one dummy are averaged by a resistor ring that closes with a crossed pair of
resistors (Moebius-band averaging). The dummy sits one preamp spacing below the bottom of the range, so the
count is odd and every preamp sees a symmetric neighbour without extra dummies outside the range. Four folders
of folding rate 4 feed a corrected resistive interpolation ring of rate 4, whose unit beside each folder output
is 1.25 times the two between, so that the quarter crossings fall in place. Each of its 16 fine signals goes
through two amplifier stages to a StrongARM latch. A second resistor ring joins the first stages' outputs to
their neighbours and closes with a crossed pair, since the fine signals are cyclic (f16 = -f0), so each
amplifier's offset spreads over its neighbours without end effects. No latch loads that ring: the second
stages drive the latches, keep their kickback off it and divide their offset by the gain of both stages. The even ladder taps, which carry the preamps' references, are decoupled by about
10.8 pF each. Three coarse latches compare the input, delayed by an RC of about 2.8 ns to match the fine
path, with ladder taps, and a SystemVerilog encoder turns the cyclic fine code and the coarse code into
binary.

```
 VINP/VINN --+--------------------------------------------------+
             |                                                  |
 VREFP -[ladder, 32 units]- VREFN                               v
          | 33 taps, 10.8 pF on each even tap           [RC delay, 2.8 ns]
          v                                                     |
 [16 quad preamps + dummy, Moebius averaging ring] (drawn)      |
          | 16 outputs + dummy                                  |
          v                                                     |
 [4 folders, rate 4, dummy in folder 3's fifth pair] (drawn)    |
          | F0..F3, -F0..-F3                                    |
          v                                                     |
 [interpolation ring, 32 graded units] (drawn) -> fine 0..15    |
          v                                                     |
 [16 first stages] -[averaging ring, 32 units, crossed closure] |
          v                                                     v
 [16 latch drivers]                                     [3 coarse latches]
          v                                                     |
 [16 fine StrongARM latches] --- F[15:0] ---> [encoder] <--- C[2:0]
 CLK, PD -> [clock driver] -> latches          DOUT[5:0], OVR, READY, one cycle of latency
 PD -> [constant-gm bias with start-up] -> NB (every tail)
```

For the radar monitor path the converter has three modes. PD high turns off the bias, every tail and the
latches' clock, and the encoder holds DOUT, OVR and READY low with its registers' clock stopped. After PD
falls the bias restarts on its own capacitive kicks, and READY rises a fixed 38 clocks later, after the bias
current has settled at the slowest corner. OVR flags every sample beyond full scale at either end, and the
codes are right again on the second sample after an overload of 150% of full scale.

## Results

The figures below come from `signoff run` on all four configurations as `.ci/run` runs them (`make signoff`),
on commit 21a871c in a fresh clone with ../shared beside it and an empty HOME, started on 2026-12-24 (the
whole of `.ci/run` took 92 minutes on 8 cores). Every configuration ended SIGNOFF PASS, and every row of the
specification and of the project was met at its corners; the stretch rows that missed are named below. The
eight planted faults were caught: the bias without its start-up branch and release kicks, an averaging
resistor wired to the wrong neighbour in the array's layout, a fold index that wraps in the encoder, OVR
missing the under-range end in the encoder, the bias's start-up node left free in power-down, a closing
resistor equal to the averaging one (which the model's SNDR row catches), two ring units of different grades
swapped in the ring's layout, and one folder pair's drains crossed in the folder's layout. The column "from"
says what was simulated: extracted blocks, estimated wiring between blocks (the preamp array, the four folders
and the interpolation ring from their Magic extractions, every other block from its schematic; the benches
static, ramp, sine, sine_phase, sndr, hysteresis, powerdown, wakeup and overload; signoff labels these rows "met on the
schematic", and `signoff/pending` holds that as a tool row), a drawn block's own configuration with that block
extracted, schematics alone, the error model fitted from block decks of the same run, or the encoder's RTL and
routed netlist. The datasheet (`doc/datasheet.md`) has every figure with its conditions.

| figure | from | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| DNL, largest (LSB) | extracted blocks | 0.5 | 0.061 | 0.057 | 0.110 |
| INL, largest, endpoint fit (LSB) | extracted blocks | 0.75 | 0.106 | 0.183 | 0.298 |
| code 1 and code 62 width error (LSB) | extracted blocks | 0.2 | 0.007 | 0.025 | 0.089 |
| DNL after the amplifiers' averaging (LSB) | extracted blocks | 0.5 | 0.068 | 0.058 | 0.175 |
| INL after the amplifiers' averaging (LSB) | extracted blocks | 0.75 | 0.081 | 0.162 | 0.320 |
| code 1 and code 62 width error after the amplifiers (LSB) | extracted blocks | 0.2 | 0.068 | 0.022 | 0.175 |
| largest transition error, absolute (LSB) | extracted blocks | | 0.20 | 0.35 | 0.19 |
| transition shift at +20 mV common mode (LSB) | extracted blocks | | 0.050 | 0.066 | 0.044 |
| slope at the fine crossings (V/V at the ring) | extracted blocks | | 0.84 to 1.02 | 0.75 to 0.93 | 0.94 to 1.19 |
| worst transition sigma, 20 draws (LSB) | extracted blocks | 0.167 | 0.117 (t01) | | |
| array alone, INL of its 17 crossings (LSB) | drawn array | 0.75 | 0.084 | 0.104 | 0.410 |
| ring alone drawn, DNL of the .dc chain (LSB) | drawn ring | 0.5 | 0.058 | 0.051 | 0.109 |
| ring delay spread, amplifier array as load (ps) | drawn ring | plain ring's: 59.3, 65.0, 54.4 | 54.3 | 60.4 | 49.0 |
| folders alone drawn, INL of the .dc chain (LSB) | drawn folder | 0.75 | 0.105 | 0.174 | 0.298 |
| folder output bandwidth with the converter's load (MHz) | drawn folder | 208 | 231.8 | 213.9 | 249.5 |
| fine comparator offset sigma, 20 draws (mV) | schematic | 2.5 | 1.15 | | |
| fine comparator offset sigma, 16 comparators of one draw (mV) | model deck | goal 1.17 at slow_cold | 1.38 | 1.46 | 1.36 |
| fine comparator offset without mismatch (mV) | schematic | 0.5 | 0.1 | 0.1 | 0.1 |
| hysteresis, clocked ramp up and down across t35 and t36 (LSB) | extracted blocks | 0.1 | 0.050 | 0.000 | 0.000 |
| ramp, largest code error (LSB) | extracted blocks | 1 | 1 | | |
| near-Nyquist sine, largest code error (LSB) | extracted blocks | 1 | 1 | 1 | 1 |
| near-Nyquist sine, rms code error (LSB) | extracted blocks | | 0.41 | 0.35 | 0.37 |
| same sine at full scale on the pins, clock 60 ps later, at ss, 1.71 V, 125 C, high R and C: largest code error (LSB) | extracted blocks | 1 | 1 (rms 0.46) | | |
| transistor SNDR, 24.80 MHz, 256 clocks (dB) | extracted blocks | 35 | 37.12 | 37.19 | 36.29 (recorded) |
| transistor SFDR, same record (dB) | extracted blocks | stretch 44 | 45.59 | 46.52 | 42.60 (recorded) |
| transistor SNDR over mismatch, seeds 1 to 4 (dB) | extracted blocks | 34 (stretch 35) | | 36.60, 36.78, 36.34, 36.95 | |
| power, VDD x (supply + ladder current) (mW) | extracted blocks | 10 (stretch 6) | 8.66 | 6.04 | 13.40 |
| bias start-up from a supply ramp, settling (us) | schematic | 10 | 0.45 | 0.46 | 0.46 |
| bias start-up after PD falls, settling (us) | schematic | 1 | 0.49 | 0.71 | 0.27 |
| VDD current, PD high (uA) | extracted blocks | 10 at tt, 100 at fast_hot | 0.37 | 0.26 | 22.1 |
| latch outputs undecided in power-down | extracted blocks | 0 | 0 | 0 | 0 |
| wake-up, codes within 1 LSB after PD falls (us) | extracted blocks | 1 | 0.215 | 0.195 | 0.175 |
| samples with READY high before the codes are valid | extracted blocks | 0 | 0 | 0 | 0 |
| OVR errors, 150% sine | extracted blocks | 0 | 0 | 0 | 0 |
| codes beyond full scale not at 0 or 63, 150% sine | extracted blocks | 0 | 0 | 0 | 0 |
| second sample after an overload, largest code error (LSB) | extracted blocks | 1 | 1 | 0 | 1 |
| OVR errors, ramp over 110% of full scale | extracted blocks | 0 | 0 | | |
| SNDR, 24.93 MHz, 2048 samples (dB) | model | 34 | 37.2 | 37.0 | 36.7 |
| SFDR, same record (dB) | model | stretch 44 | 49.5 | 48.3 | 46.1 |
| SNDR, worst of 200 draws (dB) | model | 34 | 36.2 | 36.0 | 35.5 |
| same, every sigma one standard error higher (dB) | model | | 35.9 | 35.6 | 35.2 |
| ENOB (bits) | model | | 5.89 | 5.86 | 5.80 |
| Walden figure of merit (fJ/step) | model | | 2919 | 2081 | 4824 |
| agreement with the transistors' .dc transitions, rms (LSB) | model | 0.15 | 0.046 | 0.048 | 0.046 |
| encoder testbench mismatches | RTL | 0 | 0 | | |
| encoder outputs unknown after reset | RTL | 0 | 0 | | |
| encoder flow violations | routed | 0 | 0 | | |
| encoder worst slack at the slow and fast corners, 20 ns, 5% derate (ns) | routed | 0 | 0.64, 0.12 | | |
| encoder power at 50 MHz with PD high, typical corner (uW) | routed | 10 | 5.45 | | |

The transistor SNDR and SFDR come from the `sndr` bench, 127 cycles in 256 clocks at -0.03 dBFS on the whole
converter with the encoder, without noise. Its rows without mismatch are held at tt and slow_cold, and the
fast_hot figures come from `signoff sim signoff/quefold.toml sndr --corner fast_hot` on 21a871c (the record
"Transistor SNDR at fast_hot"), and are recorded, not held. The rows over mismatch hold four fixed seeds at
slow_cold, where the ring's slope is flattest. A seed's draws depend on the whole netlist, so the preamps'
change gave each seed new draws: 36.60, 36.78, 36.34 and 36.95 dB in this run, where the CI run of 46c9851 read
34.71, 34.91, 34.92 and 35.92 dB with the preamps at 50 uA into 6.05 kohm. Eight seeds on an earlier netlist
(`make sndr-draws` on 2eed37e, the record "Transistor SNDR over mismatch at slow_cold") read a mean of 35.58
dB, a spread of 0.64 dB and a lowest draw of 34.52 dB near Nyquist, and 36.60 and 0.23 dB on a slow record of
13 cycles (2.54 MHz); the model's 200 draws on the same 256 clocks without noise read 35.88 and 0.26 dB near
Nyquist and 36.87 and 0.23 dB on the slow record. The record "SNDR cost of mismatch at slow_cold" finds the
cause of the wider spread near Nyquist: the input passed the end transitions t1 and t63 at its peaks by only
0.15 to 0.4 LSB after the front end's loss, so their draw decided whole groups of peak codes. The faster
preamps now lose 0.59 LSB of the peaks at slow_cold, where they lost 1.09 LSB (the design notes' section on
the sine at slow transistors and 125 C); the eight-seed record has not been run on the present netlist.
Stretch rows missed in this run: power at 6 mW (8.66 mW) and the comparators' offset goal of 1.17 mV at
slow_cold; `signoff/pending` lists them with the other open goals. Power is judged at tt only. The
comparator, hysteresis, after-the-amplifiers, transistor, draws, delay spread, bandwidth, `sine_slow_hot` and
modes' rows are the project's own. The model's figures carry noise estimated from .noise, since ngspice has no
periodic noise analysis. The three drawn blocks have no DRC error in KLayout or Magic and match their
schematics in LVS.

The near-Nyquist sine is also held at ss, 1.71 V and 125 C with high resistors and capacitors, a corner inside
the specification's ranges beyond the three sign-off corners, where the front end is slowest. The
`sine_phase` bench, the same record at exactly full scale on the pins (0.5000 V at VINP - VINN) with the
clock's first edge 60 ps later, reads a largest code error of 1 LSB there in the run above (row
`sine_slow_hot`, the slow_cold corner at 125 C), where the preamps of 50 uA into 6.05 kohm read 2 LSB.

## Use

Two commands do everything on a fresh machine, from the project folder. The first converts the near-Nyquist
sine at the typical corner and prints what it measured; the second is the whole test.

```
make sine
make test
```

`make test` draws the preamp array, the folder and the interpolation ring with Magic (`make layout`, GDS under
`build/`), runs the measurement tests (pytest), then `signoff run` whole on every configuration in `signoff/`
(`quefold.toml` for the converter, `preamp_array.toml`, `folder.toml` and `interp_ring.toml` for the drawn
blocks) side by side, prints each one's log when all have ended, and prints `signoff/pending`. CI runs `.ci/run`, which installs the
Python packages and calls `make test`.

Longer runs stay outside CI and write their records under `doc/records/`, met or not:

| target | what it runs |
|---|---|
| `make mismatch200` | `static` and `latch_offset` over 200 draws at tt, with the mean and sigma over the draws of every figure that `static` prints, after the amplifiers too |
| `make crossings` | `static`, `startup` and `latch_offset` at the corners between the extremes (`signoff/crossings/crossings.toml`, read by `signoff sim` only) |
| `make ramp-agreement CORNER=fast_hot` | `static` and `ramp` at one corner, and the ramp's codes against those that its .dc transitions predict |
| `make model-sine CORNER=tt` | `model` and `sine` at one corner, and the model's codes for the sine bench's own 100 samples against the transistors' |
| `make model-sndr CORNER=tt` | `model` and `sndr` at one corner, and the model's SNDR, SFDR, HD3 and error map on the sndr bench's own record beside the transistors' |
| `make sndr-record ATTEMPT=name` | `sndr` at the three corners, kept as a named attempt at the near-Nyquist figures |
| `make sndr-draws` | `sndr` and the slow record `sndr_slow` (13 cycles in 256 clocks) at slow_cold on eight fixed seeds with the model bench beside them (`signoff/records/slow_record.toml`, read by `signoff sim` only), and the model's 200 draws on each record against the seeds (`quefold.draws`) |
| `make layout-plot` | the PNGs of the drawn array, folder and ring in `doc/` |
| `make plots` | the datasheet's other PNGs in `doc/` (linearity, the sine at tt, the model's spectrum and the wake-up at slow_cold), from the tables of the last `signoff run` of `quefold.toml` |

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 with
its XSPICE code models, Icarus Verilog (d_cosim runs the encoder on Icarus), Magic with the SKY130 PDK under
`$PDK_ROOT`, KLayout and netgen (which signoff runs for DRC and LVS), Yosys and OpenROAD with the stock
OpenROAD flow under `$FLOW_HOME` (the encoder's flow), and Python 3 with NumPy, matplotlib and pytest. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every
failure on the pending list, `signoff/pending`, which states the reason for each open row.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE on nfet_01v8, pfet_01v8 and res_high_po; `quefold.spice` is the top and holds the index maps |
| `layout/` | one Magic script for each drawn block (preamp array, folder, interpolation ring), the drawing primitives that they share, and the script of their PNGs |
| `rtl/` | the encoder with its over-range flag, power-down hold and READY count, its d_cosim wrapper and its two Icarus testbenches |
| `benches/` | plain ngspice decks: `static`, `startup`, `ramp`, `sine`, `sine_phase` (the sine at exactly full scale on the pins, clock 60 ps later), `front_end_ac` (each front-end stage's response at t63, which `signoff/crossings/crossings.toml` runs at any of its corners), `sndr`, `hysteresis`, `powerdown`, `wakeup`, `overload`, `latch_offset`, `array`, `transfer` (the .dc chain of the drawn blocks' configurations), `ring_delay`, `folder_bw`, `sndr_slow`, the shared supply and clock lines, and the d_cosim fragment; `benches/model/` holds the error model's block decks, and `benches/diagnosis/` the mismatch diagnosis's .dc deck of the converter's own netlist, the scripts that write and start one seed's run folder, and the power-down current by block |
| `quefold/` | the measurements: transitions to DNL, INL, code widths and slopes, the array's crossings, code error with one fitted delay, the over-range flag's errors and the recovery after an overload, the wake-up time and READY's margin (`wakeup.py`), the spectrum of a code record, ramp against .dc agreement, power, and the record writer; the error model (`model.py`, with the interpolation ring's equations and its regrading), its fits (`fit.py`), its bench (`model_bench.py`) and deck runner (`spice.py`); the ring's grading sweep (`grading.py`); the model's draws against transistor seeds (`draws.py`), the model fed with one draw's own transitions and delays on the transistor records' own samples (`model_levels.py`) and the diagnosis's transition shifts at the ends of the range and in its middle (`diagnosis.py`); the reader of the flow's reports |
| `flow/` | the encoder's OpenROAD flow: its configuration, constraints, a report hook for each corner's slack and the power with PD high, and the make fragment with `flow` and `flow-check` |
| `tests/` | pytest tests of the measurements and the model, the inputs that they read (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `signoff/` | the four configurations, the copies of the locked limits (also those of the fine amplifier array and the latch, not drawn yet), the crossing corners, the slow record's configuration, and the pending list |
| `doc/` | datasheet, design notes, design review, plots, and the records of runs made outside CI (`doc/records/`) |
