# quefold datasheet

quefold is a 6-bit, 50 MS/s folding-interpolation ADC for SKY130 at 1.8 V. Sixteen quad-input preamps and one
dummy are averaged by a resistor ring closed with a crossed pair of resistors (Moebius-band averaging), four
folders of rate 4 feed a corrected resistive interpolation ring of rate 4 (the unit beside each folder output
1.25 times the two between), and each of the 16 fine signals passes two amplifier stages into a StrongARM
latch. The first stages' outputs are averaged by a second resistor ring, closed with a crossed pair as the
array's is, so that their offsets spread over their neighbours. Three coarse latches read the input through
an RC delay that matches the fine path, and the latches drive a synthesisable encoder. The ladder's even taps, which carry the preamps' references, are decoupled by about
10.8 pF of mim capacitance each. The converter has no sample-and-hold and no trim.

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
| PD | in, 1.8 V CMOS | high: power-down (Modes) |
| F0 .. F15 | out | fine latch outputs, valid from under 1 ns after CLK rises until the next rising edge (Timing) |
| C0 .. C2 | out | coarse latch outputs at t16, t32, t48 |
| VDD, VSS | supply | |

The encoder (`rtl/encoder.sv`) takes F and C on the falling edge of CLK, decodes them, and registers DOUT[5:0]
and OVR on the next rising edge, so they change one clock period after the sampling edge. It has an active-low
asynchronous reset, rst_n, that clears every register.

| encoder port | direction | function |
|---|---|---|
| clk | in | the converter clock |
| rst_n | in | asynchronous reset, active low |
| pd | in | PD, the same signal as the converter's |
| f[15:0], c[2:0] | in | latch outputs |
| dout[5:0] | out | binary code, 0 below and 63 above full scale |
| ovr | out | high when the sample lies beyond full scale at either end, registered with dout |
| ready | out | low after reset and in power-down, high once the codes are valid (Modes) |

## Timing

| parameter | value |
|---|---|
| sampling instant | rising edge of CLK at the fine and coarse latches; the converter has no sample-and-hold |
| front-end delay, input to the latch drivers' outputs | 2.25 ns mean at tt (2.48 ns at slow_cold, 2.05 ns at fast_hot), spread over the transitions by 26, 37 and 20 ps rms |
| coarse input delay | an RC of 18.7 kohm into about 150 fF of gate, to follow the fine path |
| F valid after CLK rises | 0.57 ns at tt, 0.84 ns at slow_cold, 0.50 ns at fast_hot, with the input less than 0.2 mV above the comparator's threshold; a smaller input takes longer |
| F, C held | by each latch's SR stage until its next decision, after the next rising edge of CLK |
| encoder capture | F and C on the falling edge of CLK |
| latency | DOUT changes one clock period after the sampling edge |
| reset | rst_n low clears every encoder register, so DOUT reads 0; the first code after release is registered on the first rising edge that follows a falling edge with rst_n high |

The front-end delays are the model bench's delay deck: the mean of the rising and the falling input's delay at
each transition, at the record's amplitude, read at the latch drivers' outputs in the 5 ns before a rising
clock edge. The decision times are the latch offset bench's `decision_ns`, from the start of a 100 ps clock
edge driven through 50 ohm to the fine latch's output at half the supply. Both come from the `signoff run` on
21a871c named under Characteristics.

## Transfer function

Code n spans t_n to t_(n+1), where t_k lies at vd = (k - 32) LSB and one LSB is 15.625 mV. Preamp i crosses at
t_(4i+4) and the dummy at t_0, so every transition lies between two real folder crossings. Fine signal j
(ring nodes j and j+16) rises at t_(j+4) and t_(j+36) and falls at t_(j+20). The encoder finds the position
in the 32-state cyclic fine code after a three-input majority filter, so a single wrong fine bit moves the
output by at most 1 LSB. The coarse fold index is moved one step toward the fine code's fold parity, which
tolerates a coarse error of up to 7 LSB, and is carried as a signed value until the clamp.

## Modes

### Power-down
PD high turns the bias off, so that NB falls and every tail current stops, holds the bias's start-up branch
off with it, and holds the latches' clock low, so that every latch stays in reset. The fine and coarse
latch outputs keep their last decisions. The ladder stays on, because its decoupled taps would take about
0.45 us to charge again on wake-up, so VREFP still delivers the ladder's current; a user who needs it off
removes VREFP and VREFN outside the converter and allows for the taps' charge in the wake-up time.

The encoder synchronises PD with two flops on CLK and, two rising edges after PD rises, stops the clock of
every other register and clears DOUT, OVR and READY to 0, which they hold until PD falls. CLK may keep
running in power-down, and then only the two synchroniser flops and the clock gate switch.

| figure in power-down | tt | slow_cold | fast_hot |
|---|---|---|---|
| VDD current, PD high (uA) | 0.37 | 0.26 | 22.1 |
| VREFP current, the ladder's (uA) | 133.0 | 120.1 | 147.9 |
| encoder power at 50 MHz, routed netlist (uW) | 5.45 | | |

The VDD current is leakage and the start-up pull-up's 0.2 uA. At fast_hot the 19 latches, held in reset,
leak about 1 uA each and take 19 of the 22 uA (the record "Power-down current by block"). The encoder's
figure is OpenSTA's power report at the typical Liberty corner with PD high and the data inputs static, and
the registers behind the clock gate draw no dynamic power in it.

### Wake-up
When PD falls, three capacitors kick the bias loop: one lifts the start-up node, one lifts the core's gate
and one pulls the mirrors' gate down, so the core and every mirror start at once and charge the tails on NB.
The encoder's clock runs again from the third rising edge of CLK after PD falls, and READY rises with the
38th edge of the gated clock, the 40th of CLK, 0.78 to 0.80 us after PD falls as PD falls nearer to or
further from the next edge. After reset is released with PD low, READY rises with the 38th rising edge.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias current within 2% of its final value, after PD falls (us) | 0.49 | 0.71 | 0.27 |
| codes within 1 LSB of the ideal quantizer, after PD falls (us) | 0.215 | 0.195 | 0.175 |
| READY high, after PD falls (us) | 0.795 | 0.795 | 0.795 |
| samples with READY high before the codes are valid | 0 | 0 | 0 |

The wake-up time runs from PD falling to the first sample after which every code of a full-scale 3 MHz sine
stays within 1 LSB of the ideal quantizer of the input delayed by one fitted time, to the end of the record.
The bias row comes from the start-up bench's power-down copy, with the tails of every block on NB as load.
READY's count follows the bias current's settling to 2% at the slowest corner, with a margin, so READY rises
several times later than the codes themselves need.

![wake-up from power-down at slow_cold](wakeup.png)

### Over-range
OVR is high when the code before the clamp lies below 0 or above 63, that is when the sample lies beyond
full scale (vd below -32 LSB or above +32 LSB), and DOUT then reads 0 or 63. OVR is right on every sample more
than 1 LSB beyond either end of full scale and on every sample more than 1 LSB inside it; within 1 LSB of an
end it may read either way, as the code's own transition may. The flag comes from the signed fold index, so
the fine bits that decide at random far beyond full scale (fine signal 14 at +150%, fine signal 10 at -150%)
move neither OVR nor the clamped code.

### Overload recovery
A sine of 150% of full scale (2.83 MHz, three returns into range at each end) checks the flag, the clamp and
the recovery. The code error of the first and second samples after each return is against the ideal
quantizer of the input delayed by the delay fitted on the other in-range samples.

| figure, 150% sine | tt | slow_cold | fast_hot |
|---|---|---|---|
| OVR errors outside the 1 LSB bands | 0 | 0 | 0 |
| codes beyond full scale not at 0 or 63 | 0 | 0 | 0 |
| first sample after a return, largest code error (LSB) | 1 | 1 | 0 |
| second sample after a return, largest code error (LSB) | 1 | 0 | 1 |

Every figure in this section comes from the `signoff run` named under Characteristics, except the block
currents, which name their record.

## Characteristics

Every figure below comes from one `signoff run` of the four configurations (`make signoff`, as `.ci/run` runs
it) on commit 21a871c in a fresh clone with an empty HOME and ../shared beside it, started on 2026-12-24,
unless its row names a record. Every
configuration ended SIGNOFF PASS, and the eight planted faults were caught. The corners are tt (1.80 V, 27 C),
slow_cold (ss, 1.71 V, -40 C, high resistance and capacitance) and fast_hot (ff, 1.89 V, 125 C, low resistance
and capacitance).

The column "from" says what was simulated:
- extracted blocks: the preamp array, the four folders and the interpolation ring from their Magic extractions
  (capacitance only), the other blocks from their schematics with junction areas, and the wires between
  blocks estimated from the floorplan at 0.15 fF/um (the benches static, ramp, sine, sine_phase, sndr,
  hysteresis, powerdown, wakeup and overload). signoff's own
  table labels these rows "met on the schematic"; the open items below say why they are named here from the
  run's netlist;
- drawn block: the block's own configuration, with that block extracted and every other block from its
  schematic;
- schematic: every block from its schematic (the latch offset and start-up benches, and the 200-draw
  records);
- model: the error model, with parameters fitted from block decks that the same run simulated at that corner,
  with the extracted preamp array, folders and ring where a deck holds them;
- RTL and routed: the encoder in Icarus, and after the stock OpenROAD flow.

| figure | from | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| DNL, largest (LSB) | extracted blocks | 0.5 | 0.061 | 0.057 | 0.110 |
| INL, largest, endpoint fit (LSB) | extracted blocks | 0.75 | 0.106 | 0.183 | 0.298 |
| code 1 and code 62 width error (LSB) | extracted blocks | 0.2 | 0.007 | 0.025 | 0.089 |
| largest transition error, absolute (LSB) | extracted blocks | | 0.20 | 0.35 | 0.19 |
| gain error (%) | extracted blocks | | -0.59 | -1.11 | 0.53 |
| DNL after the amplifiers' averaging (LSB) | extracted blocks | 0.5 | 0.068 | 0.058 | 0.175 |
| INL after the amplifiers' averaging (LSB) | extracted blocks | 0.75 | 0.081 | 0.162 | 0.320 |
| code 1 and code 62 width error after the amplifiers (LSB) | extracted blocks | 0.2 | 0.068 | 0.022 | 0.175 |
| transition shift at +20 mV common mode (LSB) | extracted blocks | | 0.050 | 0.066 | 0.044 |
| slope at the fine crossings (V/V at the ring) | extracted blocks | | 0.84 to 1.02 | 0.75 to 0.93 | 0.94 to 1.19 |
| worst transition sigma, 20 draws (LSB) | extracted blocks | 0.167 | 0.117 (t01) | | |
| array alone, INL of its 17 crossings (LSB) | drawn array | 0.75 | 0.084 | 0.104 | 0.410 |
| ring drawn, DNL of the .dc chain (LSB) | drawn ring | 0.5 | 0.058 | 0.051 | 0.109 |
| ring delay spread between 1.53 and 153 MHz, amplifier array as load (ps) | drawn ring | 59.3, 65.0, 54.4 | 54.3 | 60.4 | 49.0 |
| ring mean delay, same bench (ps) | drawn ring | | 488 | 543 | 436 |
| folders drawn, INL of the .dc chain (LSB) | drawn folder | 0.75 | 0.105 | 0.174 | 0.298 |
| folder output -3 dB bandwidth with the converter's load (MHz) | drawn folder | 208 | 231.8 | 213.9 | 249.5 |
| fine comparator offset sigma, 20 draws (mV) | schematic | 2.5 | 1.15 | | |
| hysteresis, clocked ramp up and down across t35 and t36 (LSB) | extracted blocks | 0.1 | 0.050 | 0.000 | 0.000 |
| fine comparator offset without mismatch (mV) | schematic | 0.5 | 0.1 | 0.1 | 0.1 |
| fine comparator offset sigma, 200 draws (mV) | schematic | | 1.11 | | |
| worst transition sigma, 200 draws (LSB) | schematic | | 0.084 (t36) | | |
| worst transition sigma after the amplifiers, 200 draws (LSB) | schematic | | 0.125 (t63) | | |
| ramp, largest code error (LSB) | extracted blocks | 1 | 1 | | |
| ramp, over-range samples not clamped | extracted blocks | | 0 | | |
| ramp, codes not seen at 0.88 LSB a clock | extracted blocks | | 0 | | |
| near-Nyquist sine, largest code error (LSB) | extracted blocks | 1 | 1 | 1 | 1 |
| near-Nyquist sine, rms code error (LSB) | extracted blocks | | 0.41 | 0.35 | 0.37 |
| near-Nyquist sine, SNDR of its 100 codes, ideal quantizer's (dB) | extracted blocks | | 36.1, 37.4 | 38.2, 37.8 | 37.7, 37.7 |
| transistor SNDR, 24.80 MHz, 256 clocks at -0.03 dBFS (dB) | extracted blocks | 35 | 37.12 | 37.19 | 36.29 (recorded) |
| transistor SFDR, same record (dB) | extracted blocks | stretch 44 | 45.59 | 46.52 | 42.60 (recorded) |
| transistor third harmonic, same record (dBc) | extracted blocks | | -45.6 | -46.5 | -42.6 (recorded) |
| transistor SNDR over mismatch, seeds 1 to 4 (dB) | extracted blocks | 34 (stretch 35) | | 36.60, 36.78, 36.34, 36.95 | |
| power, VDD x (supply + ladder current) (mW) | extracted blocks | 10 (stretch 6) | 8.66 | 6.04 | 13.40 |
| reference current into VREFP, mean over the sine record (uA) | extracted blocks | | 133 | 120 | 148 |
| bias start-up from a supply ramp, settling (us) | schematic | 10 | 0.45 | 0.46 | 0.46 |
| bias start-up after PD falls, settling (us) | schematic | 1 | 0.49 | 0.71 | 0.27 |
| bias current, final (uA) | schematic | | 41.7 | 29.5 | 63.6 |
| SNDR, 24.93 MHz at -0.03 dBFS (dB) | model | 34 | 37.2 | 37.0 | 36.7 |
| SFDR, same record (dB) | model | stretch 44 | 49.5 | 48.3 | 46.1 |
| SNDR, worst and median of 200 draws (dB) | model | 34 (worst) | 36.2, 36.9 | 36.0, 36.6 | 35.5, 36.4 |
| SNDR, worst of the same draws with every sigma one standard error higher (dB) | model | | 35.9 | 35.6 | 35.2 |
| ENOB, (SNDR - 1.76) / 6.02 (bits) | model | | 5.89 | 5.86 | 5.80 |
| Walden figure of merit, P / (2^ENOB fs) (fJ/step) | model | | 2919 | 2081 | 4824 |
| agreement with the transistors' .dc transitions, rms (LSB) | model | 0.15 | 0.046 | 0.048 | 0.046 |
| same, largest (LSB) | model | | 0.106 | 0.106 | 0.090 |
| preamp offset sigma, 17 preamps of one drawn array (mV) | model | | 1.37 | 1.34 | 1.43 |
| folder pair sigma, 20 pairs of one drawn run (mV) | model | | 3.29 | 3.29 | 3.29 |
| ladder unit sigma, 32 units of one drawn ladder (%) | model | | 0.52 | 0.52 | 0.51 |
| fine comparator offset sigma, 16 comparators, one draw (mV) | model | goal 1.17 at slow_cold | 1.38 | 1.46 | 1.36 |
| gain of both amplifier stages on the cyclic pattern (V/V) | model | | 9.40 | 8.10 | 10.51 |
| input-referred noise, estimate (mV rms) | model | | 0.34 | 0.35 | 0.32 |
| encoder testbench mismatches | RTL | 0 | 0 | | |
| encoder outputs unknown after reset | RTL | 0 | 0 | | |
| encoder flow, routing and DRC violations | routed | 0 | 0 | | |
| encoder worst slack, slow corner, 20 ns, 5% derate (ns) | routed | 0 | 0.64 | | |
| encoder worst slack, fast corner, 20 ns, 5% derate (ns) | routed | 0 | 0.12 | | |
| encoder power at 50 MHz with PD high, typical corner (uW) | routed | 10 | 5.45 | | |
| VDD current, PD high (uA) | extracted blocks | 10 at tt, 100 at fast_hot | 0.37 | 0.26 | 22.1 |
| latch outputs undecided in power-down | extracted blocks | 0 | 0 | 0 | 0 |
| wake-up, codes within 1 LSB after PD falls (us) | extracted blocks | 1 | 0.215 | 0.195 | 0.175 |
| samples with READY high before the codes are valid | extracted blocks | 0 | 0 | 0 | 0 |
| OVR errors, 150% sine | extracted blocks | 0 | 0 | 0 | 0 |
| codes beyond full scale not at 0 or 63, 150% sine | extracted blocks | 0 | 0 | 0 | 0 |
| second sample after an overload, largest code error (LSB) | extracted blocks | 1 | 1 | 0 | 1 |
| OVR errors, ramp over 110% of full scale | extracted blocks | 0 | 0 | | |

The static figures come from .dc zero-crossings of the 16 interpolated fine signals at the ring, so they
exclude the comparator offset, and are measured against the endpoint line. The same sweep also gives the
crossings at the second amplifier stages' outputs, after the averaging, which the "after the amplifiers"
rows judge. The mismatch figures carry transistor and resistor mismatch, over 20 fixed-seed draws at tt.
The comparator offset is that of comparator 8 of the amplifier array with its latch, the 16 first stages
driven through 2 kohm each with the cyclic pattern that the ring gives them (neighbours 11.7 mV apart, the
flattest crossing at slow_cold), so that the averaging acts as it does in the converter. The hysteresis is
the largest distance between a transition's places on a clocked ramp of 0.05 LSB a clock up across t35 and
t36 (fine signals 15 and 0, which meet at the averaging ring's crossed closure) and back down. The ramp runs over 110% of full
scale at 0.88 LSB a clock, so a narrow code can be stepped over without being missing. The sine is 49 cycles
in 100 clocks (24.5 MHz), full scale through 50 ohm, judged against an ideal quantizer of the input delayed
by one fitted time. The code is read 5 ns after each clock edge and was sampled at the edge before, so the
fitted time of about 26.9 ns holds about 1.9 ns of front-end delay. The sine bench also gives the spectrum of
its 100 codes beside that of the ideal quantizer of the same samples.

The near-Nyquist sine is also held at ss, 1.71 V and 125 C with high resistors and capacitors, a corner inside
the specification's ranges beyond the three sign-off corners, where the front end is slowest. The
`sine_phase` bench runs the sine record at exactly full scale on the pins (0.25023 V a side at the source,
0.5000 V at VINP - VINN) with the clock's first edge at 5.06 ns, and at that corner it reads a largest code
error of 1 LSB, an rms code error of 0.46 LSB and a fitted time of 27.24 ns, in the same run.

| figure at ss, 1.71 V, 125 C, high resistors and capacitors | from | limit | value |
|---|---|---|---|
| near-Nyquist sine at full scale on the pins, clock 60 ps later, largest code error (LSB) | extracted blocks | 1 | 1 |
| same, rms code error (LSB) | extracted blocks | | 0.46 |
| same, power (mW) | extracted blocks | | 8.55 |

The transistor SNDR record (`sndr`) is 127 cycles in 256 clocks (24.80 MHz) at -0.03 dBFS through 50 ohm on
the whole converter with the encoder, without mismatch or noise, and its SNDR counts every bin but DC. Its
rows are held at tt and slow_cold; the fast_hot figures come from `signoff sim signoff/quefold.toml sndr
--corner fast_hot` on 21a871c (the record "Transistor SNDR at fast_hot"). With the plain ring and the folders
and ring from their schematics, the same record read 36.14, 35.79 and 36.16 dB of SNDR (the record "Corrected
interpolation ring against the plain one"). On the cells of 5705691, before the modes' devices, the error
model read 37.03 dB of SNDR and 47.11 dB of SFDR at tt, and 36.26 and 42.37 dB at slow_cold, on the
transistors' own record, against their 36.54 and 44.72 dB and 36.01 and 42.39 dB (the records "Model against
the transistor SNDR record", `make model-sndr` of 2026-12-23 on the cells of 5705691).

The model's record is 1021 cycles in 2048 samples (24.93 MHz) at -0.03 dBFS, where an ideal 6-bit quantizer
reads 37.9 dB. It carries the ladder's mismatch (one draw, seed 11), the 16 comparator offsets (one draw,
seed 7), each transition's crossing delay with the input rising and falling, and noise. A transition flips
only when the input's excursion beyond it outlasts the difference of its two delays, so the peak codes that
the front end swallows are swallowed in the model too, though at t1 and t63 less than on transistors
(the section on SNDR over mismatch). The 200 draws take fresh preamp offsets, folder pair
phases, ladder units and comparator offsets from sigmas pooled over one drawn run of each block deck at that
corner; each sigma is uncertain by 13 to 18% at one standard error, and the draws are repeated with every
sigma one standard error higher. The noise is an estimate: ngspice has no periodic noise analysis, so the
front end's noise comes from .noise about the operating points of two transitions, and the latch's from its
input pair's noise at its mean current over its integration window, measured in a transient. The Walden
figure uses the power that the model bench's own transient of the whole converter draws at each corner. The
model's codes for the sine bench's own 100 samples at tt are compared with the transistors' in the record
"Model against the near-Nyquist sine" (`make model-sine CORNER=tt`, doc/records), made on an earlier circuit
(88ff492).

The 200-draw figures come from `make mismatch200` on dd0aca8 (the record "Mismatch, 200 draws at tt"), with
the array simulated from its schematic, since the extraction adds capacitance only and no .dc figure sees
it. After the amplifiers the transitions draw 0.107 LSB rms in t5 .. t59 and 0.106 to 0.125 LSB at t1, t2, t62
and t63 there.

The drawn blocks' rows come from their own configurations, `interp_ring.toml` and `folder.toml`, each a .dc
run of the converter's chain (`transfer`) with that block extracted and every other block from its
schematic, and a row that the drawn capacitance moves. The ring's delay spread (`ring_delay`) drives the four
folders' outputs in quadrature with AC currents and takes each fine signal's delay from its phase change
between 1.53 and 153 MHz, the fine signals' rate at the near-Nyquist sine's steepest point. Each corner is
held to the plain ring's figure there on its schematic. The folder's bandwidth (`folder_bw`) is the -3 dB
frequency of folder 0's output with pair 0 driven through 3 kohm a side and the ring, the other folders and
the 16 amplifiers as load, held to 90% of the schematic folder's 231.0 MHz at slow_cold.

## SNDR over mismatch

The converter has no trim, so the SNDR over the kit's mismatch is that of the transistors' own draws. The
`sndr` record and the slow record `sndr_slow` (13 cycles in 256 clocks, 2.54 MHz, the same amplitude) were run
at slow_cold, where the slope at the flattest crossing is lowest, on eight fixed seeds (`make sndr-draws` on
2eed37e, the record "Transistor SNDR over mismatch at slow_cold"). The first four seeds of the near-Nyquist
record are held in CI at 34 dB each, the specification's limit, and at 35 dB as a stretch row. A seed's draws
depend on the whole netlist, so the devices changed since gave each seed new draws: in the run named under
Characteristics, with the preamps at 75 uA into 4.04 kohm, seeds 1 to 4 read 36.60, 36.78, 36.34 and 36.95 dB
(mean 36.67), where the CI run of 46c9851, with the modes' devices and the preamps at 50 uA into 6.05 kohm,
read 34.71, 34.91, 34.92 and 35.92 dB (mean 35.12), and the record below, on the earlier netlist, 34.52,
35.87, 35.38 and 35.00 dB. The eight-seed record has not been run on the present netlist.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| SNDR at 24.80 MHz (dB) | 34.52 | 35.87 | 35.38 | 35.00 | 35.49 | 35.97 | 36.61 | 35.78 |
| SFDR at 24.80 MHz (dB) | 39.86 | 44.79 | 40.83 | 40.30 | 43.41 | 45.66 | 46.06 | 44.00 |
| SNDR at 2.54 MHz (dB) | 36.87 | 36.43 | 36.73 | 36.55 | 36.32 | 36.89 | 36.33 | 36.71 |

| figure at slow_cold | transistors, 8 seeds | model, 200 draws without noise |
|---|---|---|
| 24.80 MHz: mean SNDR (dB) | 35.58 | 35.88 |
| 24.80 MHz: spread, one standard deviation (dB) | 0.64 | 0.26 |
| 2.54 MHz: mean SNDR (dB) | 36.60 | 36.87 |
| 2.54 MHz: spread (dB) | 0.23 | 0.23 |

Without mismatch the records read 36.01 and 37.21 dB. On the slow record the model's draws spread as the
transistors' do, and their mean sits 0.26 dB high, as the model's run without mismatch does. Near Nyquist the
transistors spread 2.5 times as much (F test, p = 3e-6), while Welch's test does not separate the means
(p = 0.22). The cause is in the record "SNDR cost of mismatch at slow_cold": at -0.03 dBFS the input passes t1
and t63 at its peaks by only 0.15 to 0.4 LSB after the front end's loss, and the transistors draw those two
transitions wider than the others (0.17 against 0.11 LSB rms after the amplifiers, seeds 1 to 8), so their
draw decides whether whole groups of peak samples read the end codes. The model passes t1 and t63 by about
0.8 LSB and draws every transition alike, so its lowest draw reads high. On seeds 1, 4 and 7 the comparators'
mismatch costs about as much as the front end's, and the latches' own little. The model's row over 200
draws with noise (`model_draws_sndr`, 35.25 dB at slow_cold on that netlist) was therefore optimistic near
Nyquist; the transistor rows on fixed seeds are the ones that hold the specification's 34 dB over mismatch.
The preamps at 75 uA lose 0.59 LSB of the peaks at slow_cold where they lost 1.09 LSB (the design notes'
section on the sine at slow transistors and 125 C), so the end transitions now have more margin, and the
model's worst draw reads 35.99 dB there, under each of the four transistor seeds.

Before the two-stage comparator six seeds of the near-Nyquist record read 33.75 to 35.56 dB (mean 34.35),
and the comparator's offset was 2.43 mV at the ring, where it is now 1.46 mV (the model's comparator deck,
16 comparators, 0.46 mV of it the latch's).

## Not met and open

From `signoff/pending`, which CI prints:

| item | figure | reason |
|---|---|---|
| near-Nyquist goal, 36 dB SNDR and 44 dB SFDR at every corner | SFDR 42.60 dB at fast_hot | the SNDR goal is met at every corner and the SFDR goal at tt and slow_cold; the transistor SFDR stretch row holds the same 44 dB at tt and slow_cold and gates nothing |
| fine comparators' offset, goal 1.17 mV at the ring at slow_cold | 1.46 mV (16 comparators, model deck) | five attempts recorded; more gain or area costs bandwidth at the averaging node or current |
| every transistor draw of the eight-seed record at 35 dB or more | lowest 34.52 dB (seed 1) on the earlier netlist | on the present netlist the stretch row holds on seeds 1 to 4 (36.34 to 36.95 dB); the eight-seed record has not been run again |
| model's draws against the transistors' near Nyquist | spread 0.26 dB against 0.64 dB | cause found: the end transitions' small margin at the input's peaks and their wider draws, which the model lacks; no model term that closes it has been found |
| fine amplifier array and latch drawn | | not built; the lock's limits for both are copied |
| power stretch row, 6 mW at tt | 8.66 mW | the two-stage comparator's current, and the preamps' 75 uA that the near-Nyquist sine needs at ss, 1.71 V and 125 C |
| folder bandwidth against the architecture's 500 MHz budget | 231.8, 213.9 and 249.5 MHz drawn | the folder output with the converter's load; the near-Nyquist figures that it sets are judged on the sndr bench |
| CI wall time | 92 minutes on 21a871c | against the 30 minutes that the specification aims at |
| label of the rows that hold the extracted blocks | | tool: signoff labels the rows of static, ramp, sine, sine_phase, sndr, hysteresis, powerdown, wakeup, overload and model "met on the schematic" (netlist "schematic" in its values) although their benches simulate the preamp array, the folders and the ring from their Magic extractions, as each run's netlist states in its first lines; this datasheet names them extracted-block figures on that evidence |

Every row of the specification was met at every corner that it names, and the near-Nyquist sine also at ss, 1.71 V and 125 C. The preamp array, the folders and
the interpolation ring are drawn; the ladder, bias, amplifier stages with their averaging ring and the latches have no layout, and every
net between blocks carries an estimated wire load until a top cell wires them.

## Curves

![DNL and INL at the three corners](linearity.png)

DNL and INL at tt, slow_cold and fast_hot, extracted blocks. With the plain ring a pattern of 0.1 to 0.2 LSB
repeated every four codes, because the folded waveforms are squarer than a sine and the quarter-position
crossings leaned toward the nearer folder node. The corrected ring leaves at most 0.08 LSB (fast_hot), which
alternates from code to code at tt and fast_hot, since one grading serves the three corners.

![near-Nyquist sine at tt](sine_tt.png)

The 100 output codes of the near-Nyquist sine at tt against the delayed input, and the code error
(extracted blocks).

![the model's spectrum at slow_cold](model_spectrum.png)

The model's 2048-sample record at slow_cold, the corner with the lowest SNDR, relative to the signal. The
input lies 73 kHz below half the clock, so the k-th odd harmonic of the input lands k times 73 kHz below it:
the odd harmonics of the converter's error crowd toward the top of the band.

![the drawn preamp array](preamp_array.png)

The drawn preamp array, 695 by 76 um: the dummy and preamps 0 to 15 in ring order, with the loads and
averaging resistors above the input pairs and the crossed closure folded back under the row.

![the drawn folder](folder.png)

The drawn folder, 87 by 45 um, and its left 50 um enlarged: the five common-centroid pairs with their tails
below and the two straight 5.73/77.9 loads above.

![the drawn interpolation ring](interp_ring.png)

The drawn interpolation ring, 320 by 28 um, and its left 60 um enlarged: four tracks of eight units, folded so
that the columns hold the fine signals 0, 15, 1, 14 .. 7, 8, with outer-grade dummies at the track ends.

The three plots above and the wake-up plot under Modes are made by `make plots` (`quefold/plots.py`) from
the tables of the `signoff run` named under Characteristics, the last three by `make layout-plot`
(`layout/plot.py`).
