# quefold datasheet

quefold is a 6-bit, 50 MS/s folding-interpolation ADC for SKY130 at 1.8 V. Sixteen quad-input preamps and one
dummy are averaged by a resistor ring closed with a crossed pair of resistors (Moebius-band averaging), four
folders of rate 4 feed a resistive interpolation ring of rate 4, and 16 fine and 3 coarse StrongARM latches
drive a synthesisable encoder. The converter has no sample-and-hold and no trim.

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

## Transfer function

Code n spans t_n to t_(n+1), where t_k lies at vd = (k - 32) LSB and one LSB is 15.625 mV. Preamp i crosses at
t_(4i+4) and the dummy at t_0, so every transition lies between two real folder crossings. Fine signal j
(ring nodes j and j+16) rises at t_(j+4) and t_(j+36) and falls at t_(j+20). The encoder finds the position
in the 32-state cyclic fine code after a three-input majority filter, so a single wrong fine bit moves the
output by at most 1 LSB. The coarse fold index is moved one step toward the fine code's fold parity, which
tolerates a coarse error of up to 7 LSB, and is carried as a signed value until the clamp.

## Characteristics

From `signoff run` on commit ad8579a (CI, fresh clone, 2026-12-21), schematic netlists with junction areas
and estimated wire loads. The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.71 V, -40 C, high
resistance) and fast_hot (ff, 1.89 V, 125 C, low resistance).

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

The static figures come from .dc zero-crossings of the 16 interpolated fine signals, so they exclude latch
offset, and are measured against the endpoint line. The mismatch figure is transistor mismatch only, over
20 fixed-seed draws at tt. The ramp runs over 110% of full scale at 0.88 LSB a clock, so a narrow code can
be stepped over without being missing. The sine is 49 cycles in 100 clocks (24.5 MHz), full scale through
50 ohm, judged against an ideal quantizer of the input delayed by one fitted time. The code is read 5 ns
after each clock edge and was sampled at the edge before, so the fitted time of about 25.7 ns holds 0.7 ns
of front-end delay.

## Curves

![DNL and INL at the three corners](linearity.png)

DNL and INL at tt, slow_cold and fast_hot. The pattern that repeats every four codes is the plain
interpolation ring's own error: the folded waveforms are squarer than a sine, so the quarter-position
crossings lean toward the nearer folder node.

![near-Nyquist sine at tt](sine_tt.png)

The 100 output codes of the near-Nyquist sine at tt against the delayed input, and the code error.

Both plots are made by `make plots` (`quefold/plots.py`) from the tables of that run.
