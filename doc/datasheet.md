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
| F0 .. F15 | out | fine latch outputs, valid from under 1 ns after CLK rises until the next rising edge (Timing) |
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
| front-end delay, input to the ring | 1.53 ns mean at tt, 1.41 to 1.64 ns over the transitions (1.67 ns at slow_cold, 1.40 ns at fast_hot) |
| fine amplifier delay | 0.47 to 0.57 ns more, common to the 16 paths |
| coarse input delay | an RC of 10 kohm into about 140 fF of gate, 1.4 ns by design, to follow the fine path |
| F valid after CLK rises | 0.65 ns at tt, 0.88 ns at slow_cold, 0.52 ns at fast_hot, with the input less than 0.2 mV above the comparator's threshold; a smaller input takes longer |
| F, C held | by each latch's SR stage until its next decision, after the next rising edge of CLK |
| encoder capture | F and C on the falling edge of CLK |
| latency | DOUT changes one clock period after the sampling edge |
| reset | rst_n low clears every encoder register, so DOUT reads 0; the first code after release is registered on the first rising edge that follows a falling edge with rst_n high |

The front-end delays are the model bench's delay deck (the mean of the rising and the falling input's delay
at each transition), and the decision times are the latch offset bench's `decision_ns`, from the start of a
100 ps clock edge driven through 50 ohm to the fine latch's output at half the supply; both come from the
`signoff run` on 88ff492 named under Characteristics. The fine amplifier's delay comes from a transient at tt
made while designing, which was not recorded.

## Transfer function

Code n spans t_n to t_(n+1), where t_k lies at vd = (k - 32) LSB and one LSB is 15.625 mV. Preamp i crosses at
t_(4i+4) and the dummy at t_0, so every transition lies between two real folder crossings. Fine signal j
(ring nodes j and j+16) rises at t_(j+4) and t_(j+36) and falls at t_(j+20). The encoder finds the position
in the 32-state cyclic fine code after a three-input majority filter, so a single wrong fine bit moves the
output by at most 1 LSB. The coarse fold index is moved one step toward the fine code's fold parity, which
tolerates a coarse error of up to 7 LSB, and is carried as a signed value until the clamp.

## Characteristics

Every figure below comes from one `signoff run` of both configurations (`make signoff`, as `.ci/run` runs it)
on commit 88ff492 in a fresh clone with an empty HOME, on 2026-12-22, unless its row names a record. Both
configurations ended SIGNOFF PASS, and the four planted faults were caught. The corners are tt (1.80 V, 27 C),
slow_cold (ss, 1.71 V, -40 C, high resistance and capacitance) and fast_hot (ff, 1.89 V, 125 C, low resistance
and capacitance).

The column "from" says what was simulated:
- extracted array: the preamp array from its Magic extraction (capacitance only), the other blocks from their
  schematics with junction areas and estimated wire loads (the benches static, ramp and sine). signoff's own
  table labels these rows "met on the schematic"; the open items below say why they are named here from the
  run's netlist;
- schematic: every block from its schematic (the latch offset and start-up benches, and the 200-draw
  records);
- model: the error model, with parameters fitted from block decks that the same run simulated at that corner,
  with the extracted preamp array where a deck holds it;
- RTL and routed: the encoder in Icarus, and after the stock OpenROAD flow.

| figure | from | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| DNL, largest (LSB) | extracted array | 0.5 | 0.147 | 0.205 | 0.187 |
| INL, largest, endpoint fit (LSB) | extracted array | 0.75 | 0.231 | 0.267 | 0.317 |
| code 1 and code 62 width error (LSB) | extracted array | 0.2 | 0.136 | 0.119 | 0.187 |
| largest transition error, absolute (LSB) | extracted array | | 0.35 | 0.43 | 0.20 |
| gain error (%) | extracted array | | -0.41 | -0.78 | +0.42 |
| transition shift at +20 mV common mode (LSB) | extracted array | | 0.057 | 0.072 | 0.049 |
| worst transition sigma, 20 draws (LSB) | extracted array | 0.167 | 0.084 (t27) | | |
| array alone, INL of its 17 crossings (LSB) | extracted array alone | 0.75 | 0.044 | 0.162 | 0.274 |
| fine comparator offset sigma, 20 draws (mV) | schematic | 2.5 | 1.86 | | |
| fine comparator offset without mismatch (mV) | schematic | 0.5 | 0.1 | 0.1 | 0.1 |
| fine comparator offset sigma, 200 draws (mV), record | schematic | | 2.02 | | |
| worst transition sigma, 200 draws (LSB), record | schematic | | 0.085 (t63) | | |
| ramp, largest code error (LSB) | extracted array | 1 | 1 | | |
| ramp, over-range samples not clamped | extracted array | | 0 | | |
| ramp, codes not seen at 0.88 LSB a clock | extracted array | | 1 | | |
| near-Nyquist sine, largest code error (LSB) | extracted array | 1 | 1 | 1 | 1 |
| near-Nyquist sine, rms code error (LSB) | extracted array | | 0.40 | 0.55 | 0.42 |
| power, VDD x (supply + ladder current) (mW) | extracted array | 10 (stretch 6) | 6.09 | 4.33 | 9.30 |
| reference current into VREFP, mean over the sine record (uA) | extracted array | | 133 | 120 | 148 |
| bias start-up, settling (us) | schematic | 10 | 0.90 | 1.22 | 0.69 |
| bias current, final (uA) | schematic | | 41.7 | 29.5 | 63.3 |
| SNDR, 24.93 MHz at -0.03 dBFS (dB) | model | 34 | 36.0 | 35.4 | 36.4 |
| SFDR, same record (dB) | model | stretch 44 | 47.9 | 45.6 | 47.1 |
| ENOB, (SNDR - 1.76) / 6.02 (bits) | model | | 5.69 | 5.59 | 5.76 |
| Walden figure of merit, P / (2^ENOB fs) (fJ/step) | model | | 2355 | 1793 | 3433 |
| agreement with the transistors' .dc transitions, rms (LSB) | model | 0.15 | 0.045 | 0.045 | 0.043 |
| same, largest (LSB) | model | | 0.099 | 0.093 | 0.095 |
| fine comparator offset sigma, 16 comparators, one draw (mV) | model | | 1.81 | 1.87 | 1.80 |
| input-referred noise, estimate (mV rms) | model | | 0.42 | 0.45 | 0.38 |
| front-end delay to the ring, mean (ns) | model | | 1.53 | 1.67 | 1.41 |
| front-end delay, spread over the transitions (ps rms) | model | | 54 | 65 | 44 |
| encoder testbench mismatches | RTL | 0 | 0 | | |
| encoder outputs unknown after reset | RTL | 0 | 0 | | |
| encoder flow, routing and DRC violations | routed | 0 | 0 | | |
| encoder worst slack, slow corner, 20 ns, 5% derate (ns) | routed | 0 | 0.35 | | |
| encoder worst slack, fast corner, 20 ns, 5% derate (ns) | routed | 0 | 0.31 | | |

The static figures come from .dc zero-crossings of the 16 interpolated fine signals at the ring, so they
exclude the comparator offset, and are measured against the endpoint line. The mismatch figures carry
transistor and resistor mismatch, over 20 fixed-seed draws at tt. The comparator offset is that of a fine
amplifier and its latch, driven through 2 kohm at the ring's common mode. The ramp runs over 110% of full
scale at 0.88 LSB a clock, so a narrow code can be stepped over without being missing. The sine is 49 cycles
in 100 clocks (24.5 MHz), full scale through 50 ohm, judged against an ideal quantizer of the input delayed
by one fitted time. The code is read 5 ns after each clock edge and was sampled at the edge before, so the
fitted time of about 26.8 ns holds about 1.8 ns of front-end delay.

The model's record is 1021 cycles in 2048 samples (24.93 MHz) at -0.03 dBFS, where an ideal 6-bit quantizer
reads 37.9 dB. It carries the ladder's mismatch (one draw, seed 11), the 16 comparator offsets (one draw,
seed 7), each transition's crossing delay times the input slope, and noise. The noise is an estimate: ngspice
has no periodic noise analysis, so the front end's noise comes from .noise about the operating points of two
transitions, and the latch's from its input pair's noise at its mean current over its integration window,
measured in a transient. The Walden figure uses the power that the model bench's own transient of the whole
converter draws at each corner (6.08, 4.32 and 9.31 mW). The model's codes for the sine bench's own 100
samples at tt are compared with the transistors' in the record "Model against the near-Nyquist sine" (`make
model-sine CORNER=tt`, doc/records).

The two 200-draw figures come from `make mismatch200` (commit 9617704) and `make mismatch200-comparator`
(commit e0c771f), recorded in doc/records, with the array simulated from its schematic, since the
extraction adds capacitance only and no .dc figure sees it.

## Not met and open

From `signoff/pending`, which CI prints:

| item | figure | reason |
|---|---|---|
| power, stretch row | 6.09 mW at tt against 6 mW | the 16 fine amplifiers' 0.58 mW took the converter over it; the row gates nothing, and the 10 mW row is met |
| label of the rows that hold the extracted array | | tool: signoff labels the rows of static, ramp, sine and model "met on the schematic" (netlist "schematic" in its values) although their benches simulate the preamp array from its Magic extraction, as each run's netlist states in its first lines; this datasheet names them extracted-array figures on that evidence |

Every other row of the specification was met at every corner that it names. Only the preamp array is drawn;
the other blocks have no layout, so every figure outside the array carries estimated wire loads, not
extracted ones.

## Curves

![DNL and INL at the three corners](linearity.png)

DNL and INL at tt, slow_cold and fast_hot, extracted array. The pattern that repeats every four codes is the
plain interpolation ring's own error: the folded waveforms are squarer than a sine, so the quarter-position
crossings lean toward the nearer folder node.

![near-Nyquist sine at tt](sine_tt.png)

The 100 output codes of the near-Nyquist sine at tt against the delayed input, and the code error
(extracted array).

![the model's spectrum at slow_cold](model_spectrum.png)

The model's 2048-sample record at slow_cold, the corner with the lowest SNDR, relative to the signal. The
input lies 73 kHz below half the clock, so the k-th odd harmonic of the input lands k times 73 kHz below it:
the odd harmonics of the converter's error crowd toward the top of the band.

![the drawn preamp array](preamp_array.png)

The drawn preamp array, 996 by 76 um: the dummy and preamps 0 to 15 in ring order, with the loads and
averaging resistors above the input pairs and the crossed closure folded back under the row.

The first three plots are made by `make plots` (`quefold/plots.py`) from the tables of that run, the last by
`make layout-plot` (`layout/plot.py`).
