# quefold datasheet

quefold is a 6-bit, 50 MS/s folding-interpolation ADC for SKY130 at 1.8 V. Sixteen quad-input preamps and one
dummy are averaged by a resistor ring closed with a crossed pair of resistors (Moebius-band averaging), four
folders of rate 4 feed a resistive interpolation ring of rate 4, 16 fine amplifiers drive 16 fine StrongARM
latches, 3 coarse latches read the input through an RC delay that matches the fine path, and the latches drive
a synthesisable encoder. The converter has no sample-and-hold and no trim.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 125 | C |
| VREFP, VREFN (from references of 10 ohm or less) | | 1.45, 0.95 | | V |
| differential input vd = VINP - VINN, full scale | -0.5 | | +0.5 | V |
| input common mode, from (VREFP + VREFN) / 2 | -20 | 0 | +20 | mV |
| input source impedance | | 50 | | ohm |
| clock CLK | | 50 | | MHz |

The input common mode must stay within 20 mV of the ladder midpoint. An offset there sits on both pairs of
every quad preamp and moves the end crossings (the static bench prints the shift at +20 mV).

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | analog in | differential input |
| VREFP, VREFN | analog in | ladder ends, 32 equal units |
| CLK | in | latches evaluate on the rising edge and reset while CLK is low |
| F0 .. F15 | out | fine latch outputs, valid from about 1 ns after CLK rises until the next rising edge |
| C0 .. C2 | out | coarse latch outputs at t16, t32, t48 |
| VDD, VSS | supply | |

The encoder (`rtl/encoder.sv`) takes F and C on the falling edge of CLK, decodes them, and registers DOUT[5:0]
on the next rising edge, so DOUT changes one clock period after the sampling edge. It has an active-low asynchronous
reset, rst_n, that clears every register.

| encoder port | direction | function |
|---|---|---|
| clk | in | the converter clock |
| rst_n | in | asynchronous reset, active low |
| f[15:0], c[2:0] | in | latch outputs |
| dout[5:0] | out | binary code, 0 below and 63 above full scale |

## Timing

| parameter | value |
|---|---|
| sampling instant | rising edge of CLK at the fine and coarse latches; the converter has no sample-and-hold |
| front-end delay, input to latch input | about 1.5 ns to the ring (model delay deck, 1.4 to 2.1 ns over the transitions at tt) and 0.5 ns in the fine amplifiers; the coarse inputs pass an RC of about 1.5 ns |
| F, C valid | from about 1 ns after CLK rises until the next rising edge |
| encoder capture | F and C on the falling edge of CLK |
| latency | DOUT changes one clock period after the sampling edge |
| reset | rst_n low clears every encoder register, so DOUT reads 0; the first code after release is registered on the first rising edge that follows a falling edge with rst_n high |

## Transfer function

Code n spans t_n to t_(n+1), where t_k lies at vd = (k - 32) LSB and one LSB is 15.625 mV. Preamp i crosses at
t_(4i+4) and the dummy at t_0, so every transition lies between two real folder crossings. Fine signal j
(ring nodes j and j+16) rises at t_(j+4) and t_(j+36) and falls at t_(j+20). The encoder finds the position
in the 32-state cyclic fine code after a three-input majority filter, so a single wrong fine bit moves the
output by at most 1 LSB. The coarse fold index is moved one step toward the fine code's fold parity, which
tolerates a coarse error of up to 7 LSB, and is carried as a signed value until the clamp.

## Characteristics

From `signoff run` on commit fb0a392 (both configurations as `.ci/run` runs them, fresh clone, 2026-12-22).
The static rows simulate the preamp array from its Magic extraction (capacitance only) and the other blocks
from their schematics with junction areas and estimated wire loads; the array row uses the extracted array
alone. Every other figure comes from schematic netlists. The corners are tt (1.80 V, 27 C), slow_cold (ss,
1.71 V, -40 C, high resistance and capacitance) and fast_hot (ff, 1.89 V, 125 C, low resistance and
capacitance).

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| DNL, largest (LSB) | 0.5 | 0.147 | 0.205 | 0.187 |
| INL, largest, endpoint fit (LSB) | 0.75 | 0.231 | 0.267 | 0.317 |
| code 1 and code 62 width error (LSB) | 0.2 | 0.136 | 0.119 | 0.187 |
| largest transition error, absolute (LSB) | | 0.35 | 0.43 | 0.20 |
| transition shift at +20 mV common mode (LSB) | | 0.057 | 0.072 | 0.049 |
| worst transition sigma, 20 draws (LSB) | 0.167 | 0.084 (t27) | | |
| array alone, INL of its 17 crossings (LSB) | 0.75 | 0.044 | 0.162 | 0.274 |
| fine comparator offset sigma, 20 draws (mV) | 2.5 | 1.86 | | |
| fine comparator offset sigma, 200 draws (mV) | | 2.02 | | |
| worst transition sigma, 200 draws (LSB) | | 0.085 (t63) | | |
| ramp, largest code error (LSB) | 1 | 1 | | |
| ramp, over-range samples not clamped | | 0 | | |
| ramp, codes not seen at 0.88 LSB a clock | | 1 | | |
| near-Nyquist sine, largest code error (LSB) | 1 | 1 | 1 | 1 |
| near-Nyquist sine, rms code error (LSB) | | 0.40 | 0.55 | 0.42 |
| power, VDD x (supply + ladder current) (mW) | 10 (stretch 6) | 6.09 | 4.33 | 9.30 |
| bias start-up, settling (us) | 10 | 0.90 | 1.22 | 0.69 |
| bias current, final (uA) | | 41.7 | 29.5 | 63.3 |
| encoder testbench mismatches | 0 | 0 | | |
| encoder outputs unknown after reset | 0 | 0 | | |

The static figures come from .dc zero-crossings of the 16 interpolated fine signals at the ring, so they
exclude the comparator offset, and are measured against the endpoint line. The mismatch figures carry
transistor and resistor mismatch, over 20 fixed-seed draws at tt. The comparator offset is that of a fine
amplifier and its latch, driven through 2 kohm at the ring's common mode. The ramp runs over 110% of full
scale at 0.88 LSB a clock, so a narrow code can be stepped over without being missing. The sine is 49 cycles
in 100 clocks (24.5 MHz), full scale through 50 ohm, judged against an ideal quantizer of the input delayed
by one fitted time. The code is read 5 ns after each clock edge and was sampled at the edge before, so the
fitted time of about 26.8 ns holds about 1.8 ns of front-end delay. Power misses the 6 mW stretch row, which
gates nothing, by the fine amplifiers' 0.58 mW.

The two 200-draw figures come from `make mismatch200` (commit 9617704) and `make mismatch200-comparator`
(commit e0c771f), recorded in doc/records, with the array simulated from its schematic, since the
extraction adds capacitance only and no .dc figure sees it.

Not yet measured: the error model's SNDR, SFDR and agreement with `static`, and the encoder's routed timing.

## Curves

![DNL and INL at the three corners](linearity.png)

DNL and INL at tt, slow_cold and fast_hot. The pattern that repeats every four codes is the plain
interpolation ring's own error: the folded waveforms are squarer than a sine, so the quarter-position
crossings lean toward the nearer folder node.

![near-Nyquist sine at tt](sine_tt.png)

The 100 output codes of the near-Nyquist sine at tt against the delayed input, and the code error.

![the drawn preamp array](preamp_array.png)

The drawn preamp array, 996 by 76 um: the dummy and preamps 0 to 15 in ring order, with the loads and
averaging resistors above the input pairs and the crossed closure folded back under the row.

The first two plots are made by `make plots` (`quefold/plots.py`) from the tables of that run, the third by
`make layout-plot` (`layout/plot.py`).
