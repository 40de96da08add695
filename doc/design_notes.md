# Design notes

Each design failure met so far, with its cause and the fix taken, then the items still open.

## Closing resistor at 2.2 RA
With RC at about 2.2 RA, as first planned, the end crossings (preamp 15 and the dummy) sat about +0.8 LSB
from ideal at tt. The crossed neighbour of preamp 15 and of the dummy is fully switched across the whole
range, where an open array's next neighbour would sit near -0.4 of full swing, so the closure pulls harder
than a plain averaging resistor. RC is now 1/142 (about 46.5 kohm, 3.8 RA). The end error then moves from
-0.28 LSB at slow_cold to +0.28 LSB at fast_hot, centred rather than zeroed at tt, and the INL budget
carries it.

## Bias start-up held off at slow_cold
A start-up device from PG into NG held the loop at 0.4 uA at slow_cold, because PG must fall to about
0.41 V there, below NG. The start-up now feeds NG from VDD through a 1/4 device, switched off by a sense
device once NG is up.

## Bias start-up device and dc convergence
With the start-up feed at 1/1, every point of a dc sweep needed gmin stepping and the sweeps ran about 20
times slower. At L = 4 the feed is weak enough once the loop is up.

## Preamp pair offset
Input pairs of 16/0.5 gave 1.4 to 2.25 mV of crossing sigma after averaging, over the 1.2 mV budget. The
pairs are now 32/1, which gives 0.60 to 1.06 mV over 20 draws at tt. Each input now carries 34 gates of
32 um2, so the input capacitance is four times larger.

## Folder pair bandwidth
Folder pairs of 24/1 doubled the gate load on the preamps and gave 360 MHz with a 3 kohm source. They are
16/0.5, which gives about 650 MHz at tt with the ring and latch load.

## Latch hysteresis
In the first latch the StrongARM outputs drove the NAND SR latch directly. A NAND input loads its node
according to the stored state, and that gave more than 20 mV of hysteresis: the latch repeated its previous
decision at +-20 mV. Two inverters now isolate the StrongARM from the SR latch.

## Static sweep with the latch array
The static bench first carried the 19 latches on the ring as its load. In .dc the latches' precharged
internal nodes and the SR latches need many Newton iterations and frequent gmin stepping, and a sweep point
took 0.7 s against 0.08 s without them, which would have put the 23 static runs well past CI's time. The
latch inputs are MOS gates that draw no dc current, so they load nothing in .dc. The top file therefore
holds the analog chain as `quefold_analog`, which `static` sweeps, and `quefold` adds the latch array to it
for the transient benches, where the latches load the ring.

## Static sweep at 125 C
At 125 C every point of a .dc sweep needs gmin stepping, for the whole chain and for a single folder alike,
while the same folder at 27 C (ff or tt models) steps once. Tighter or looser tolerances, a larger gmin,
rshunt and more iterations changed nothing. The sweep step is 5 mV, against 2 mV at first, which keeps
fast_hot at about 2.5 minutes. At tt a 5 mV step moved no transition by more than 0.001 LSB from the
2 mV sweep, because the fine signals are nearly odd about each crossing.

## Transient time
Ten clocks of the whole converter with the encoder took 195 s at tt with a 50 ps step limit. With KLU and
a 200 ps step limit the same stretch takes about half the time, and the transient benches use both.

## Encoder co-simulation
The sine bench at fast_hot stopped with "time reversal in Icarus Shim VPI" 75 to 80 ps after clock edges,
and a 2 ns input bridge delay moved the reversals to 2 ns after the edges, at tt too. d_cosim cuts the
analog step short wherever the step has passed an encoder output by more than the model's output delay,
which was 10 ps against a 200 ps step limit, and where ngspice then rejected the shortened step it went back
behind the time that Icarus had reached. The output delay is now 2 ns, like a register and its output
buffer, so no step passes an output by more than it, and the input bridges are back at 10 ps. DOUT stays
digital and the benches write it with eprvcd, because a dac_bridge back into analog nodes added more cut
steps. With these the ramp and the three sine corners ran without a reversal, and about a third faster.

## Resistor widths the kit cannot draw
The first cut sized res_high_po at widths of 1, 2 and 4 um, but the kit draws it only at 0.35, 0.69, 1.41,
2.85 and 5.73 um, and Magic has generators for those alone. Every resistor now sits at a kit width with its
value kept, by the kit model's own head and body terms (R = 345.8 / (w + 0.155) + 325 (l + 0.247) / w):

| resistor | was | now | value | area for matching |
|---|---|---|---|---|
| preamp load | 2/36 | 2.85/51.81 | 6.05 kohm | 72 to 148 um2 |
| averaging, RA | 1/36 | 1.41/51.22 | 12.1 kohm | 36 to 72 um2 |
| closure, RC | 1/142 | four 1.41/49.28 in series | 46.6 kohm | 142 to 278 um2 |
| folder load | 4/54 | 5.73/77.9 | 4.49 kohm | 216 to 446 um2 |
| ring unit | 2/1.9 | 2.85/3.21 | 510 ohm | 3.8 to 9.1 um2 |
| bias resistor | 1/27.3 | 1.41/38.95 | 9.26 kohm | 27 to 55 um2 |

Every area grew, so every resistor matches better than before. The closure is four pieces, each as long
as RA, so that the drawn closure is four resistor units and its head resistances are in the schematic. At
tt the static figures did not move (DNL 0.149, INL 0.233, end widths 0.137 LSB).

## Resistor mismatch was there all along
The first cut recorded that res_high_po drew no mismatch per instance, from a check whose ladder taps moved
about 1 uV over 20 draws, and carried that as an open item. It was wrong. An operating point of the static
bench's own decks at tt reads the ladder tap T08 at 1.075902, 1.075734 and 1.075480 V in samples 1, 2 and 3,
and a ladder alone under signoff's header gives T08 a sigma of 0.155 mV over five samples. The kit's body
model carries a mismatch term scaled by 1/sqrt(w l) in every instance, so the 20-draw rows always carried
resistor mismatch. The deck of the earlier check was not kept, so what it measured can't be read back. A
spread of 1 uV means that its readings never came from separate draws, because one ngspice run draws its
mismatch once and keeps it across `reset` and `alterparam`.

## Start-up band at the corners between the extremes
The start-up bench held the final current within 20% of the tt current scaled with temperature alone. The
constant-gm current also follows the resistor's corner, so at ss, 1.71 V, 125 C with high resistors a loop
that had started ran at 43.8 uA against 64 expected, and at ff, 1.71 V, -40 C with low resistors at 41.7
against 28.7, and the row read 1000 us. The band now comes from the same circuit at the same corner: a third
copy of the bias starts at full supply with its core gate set to half the supply, so it settles in the
loop's on-state whatever its start-up branch does, and both ramped copies must end within 5% of it. A copy
without the start-up branch still ends within 0.7% of the full block's current when forced, while its
ramped copies stay at about 60 pA, so the row fails only a loop that did not start.

## Latency
The datasheet and README gave 1.5 cycles of latency. The encoder takes F and C on the falling edge and
registers DOUT on the next rising edge, so DOUT changes one clock period after the sampling edge.

## Kickback through the interpolation ring
At fast_hot a slow ramp read up to 0.66 LSB rms against the ideal quantizer, against 0.31 at tt, and 30 of
its 73 in-range samples differed from the codes that the same corner's .dc transitions predict (4 at tt).
The transitions of rising fine crossings sat 0.33 LSB above their .dc places and those of falling
crossings 0.34 LSB below. A crossing delay would move both kinds the same way, so the split pointed at the
latches. Each latch that had decided pulled its own inputs against its decision, by up to 44 mV within
0.2 ns of the clock edge at fast_hot, and the ring carried that pull to a neighbour still resolving near its
threshold, about 50 ps earlier at fast_hot than at tt.

A fine amplifier (`fine_amp`) now stands between each pair of ring nodes and its latch, so the latch's
regenerating nodes only reach the amplifier's outputs, whose input pair sees a small drain swing. With it
the fast_hot ramp agrees with its own .dc transitions in every sample (`make ramp-agreement`, recorded in
doc/records/ramp_agreement.md), and its rms error against the ideal quantizer fell from 0.66 to 0.29 LSB.
The amplifier is a new stage, so the plan was reviewed again before it was built (design review rows 12 to
18).

## Latch offset against the signal at the latch
The chain's slope at the fine crossings (the static bench's `slope_min_vv` and `slope_max_vv`) is 1.07 to
1.43 V/V at tt, 0.84 to 1.31 at slow_cold and 1.30 to 1.66 at fast_hot. At the flattest crossing one LSB is
13 mV at the ring at slow_cold, and the bare latch's 4 mV of offset sigma was 0.30 LSB, which left the
model's SNDR row near 34 dB. The fine amplifier has a gain of 4.2 to 4.8 over the corners (an AC run of the
ring with its 16 amplifiers), so the latch's own offset counts about a quarter as much, and the comparator
offset is set by the amplifier's 16/0.5 pair. The latch offset bench (`latch_offset`) ramps the input by
0.2 mV a clock through 2 kohm at the ring's common mode, taken from a folder with balanced inputs at the same
corner. Over 20 draws at tt the comparator reads 1.86 mV sigma and the coarse latch 6.6 mV, and over 200 draws
(`make mismatch200-comparator`) 2.02 and 10.0 mV.

The amplifier's input pair is the one place where offset and ring load trade. Its 8 um2 of gate loads each
ring node with about 50 fF, and the ring's delay spread across its nodes at 153 MHz (the fine signals' rate
at the sine's steepest point) rose from 18 ps to 62 ps at tt and from 20 to 68 ps at slow_cold. A lower
ring unit would cut the spread but cuts the slope faster, and near 510 ohm the offset referred to the input
is close to its best for a given spread, so the unit was kept. The spread is a fixed pattern of about 23 ps
rms about the mean delay, which the sine's fitted delay does not take up, and it is carried below as
dynamic error.

## Coarse and fine decisions apart at the near-Nyquist input
With the fine amplifiers in place the near-Nyquist sine read 32 codes wrong in 2 of 100 samples at tt and 4
at slow_cold, and its fitted delay then jumped to a wrong value, so the row read 16 LSB. The fine path
(preamps, folders, ring and amplifier) now sees the input about 1.6 ns late, while the coarse latches took
VINP and VINN directly. At the sine's steepest slope of about 5 LSB/ns the two decisions lay more than the
8 LSB apart that the encoder's fold correction tolerates, a coarse latch flipped ahead of the fine code, and
the fold index moved by two. The coarse inputs now pass through 10 kohm of res_high_po into about 140 fF of
nfet_01v8 gate inside the latch array, a delay of about 1.5 ns that follows the fine path's resistor and
corner. All three corners then read at most 1 LSB, with rms errors of 0.40, 0.55 and 0.42 LSB at tt,
slow_cold and fast_hot.

## SNDR budget
Each term is an rms transition error in LSB, and the SNDR is 37.9 dB less 10 log10(1 + 12 e^2), where e is
their root sum of squares. Static INL is the rms of the endpoint-fit INL without mismatch (`inl_rms_lsb`,
from `signoff run` of commit fb0a392 in a fresh clone on 2026-12-22), and the offset term is the
comparator's 2.02 mV sigma over 200 draws at the flattest crossing of that corner (`slope_min_vv`). The
front-end mismatch is the mean of the 63 transition sigmas over 200 draws at tt (doc/records). The dynamic
term is the ring's delay pattern (from an AC run of the ring with its 16 amplifiers and latches at 153 MHz,
made while designing and not kept as a bench) times the rms slope of the 24.93 MHz full-scale sine
(3.54 LSB/ns). Noise is a hand estimate of 0.24 mV rms at the ring, since ngspice gives no noise in
transient. These are estimates for the error model to replace.

| term (LSB rms) | tt | slow_cold | fast_hot |
|---|---|---|---|
| static INL | 0.105 | 0.135 | 0.176 |
| comparator offset | 0.121 | 0.153 | 0.099 |
| front-end mismatch | 0.070 | 0.070 | 0.070 |
| ring delay pattern | 0.082 | 0.089 | 0.074 |
| noise (estimate) | 0.02 | 0.02 | 0.02 |
| all, e | 0.194 | 0.234 | 0.227 |
| SNDR (dB) | 36.3 | 35.7 | 35.8 |

The worst corner keeps 1.7 dB above the 34 dB row. Without the amplifier the same sum at slow_cold, with
the latch's 0.30 LSB and the ring's smaller spread, gives 34.1 dB.

## Mismatch over 200 draws
Over 200 draws at tt the 63 transition sigmas lie between 0.065 and 0.085 LSB (t63), so the worst true
3 sigma is 0.26 LSB against the plan's budget of 0.33 and the specification's 0.5. The first 200-draw run of
the comparator bench read two draws at -10.5 mV, because those latches powered up with their output high
and the bench took the power-up edge as the first decision. The bench now searches for the rise after the
first clock, and gives the coarse latch a range of 80 mV, since its 200-draw sigma is 10 mV. The record of
that first run is kept beside the corrected comparator run.

## Drawn array and .dc convergence
The first layout drew each 32/1 input device as one two-finger device. Magic extracted half of those fingers
with source and drain exchanged, and ngspice then needed gmin stepping at every .dc point (about 390 Newton
iterations a point), so the array bench timed out at slow_cold. Every device is now drawn as single fingers
with the drain on the same side, and a tt point takes about 8 iterations.

## Error model
`quefold/model.py` carries the converter as a chain of fitted blocks, in differential quantities. The ladder
gives the taps T_0 .. T_32 (T_0 = VREFN, T_32 = VREFP), and node i of the array (0 the dummy, i + 1 preamp i)
compares the input v_d with r_i = T_(2i+2) - T_(30-2i) (the dummy with T_0 - T_32). Each preamp steers

    I_i = A_i tanh((v_d - r_i - x_i) / L_i)

into the array, whose outputs are V = G^-1 I. G holds G_L at every node, G_A between neighbours and G_C across
the crossed closure, which joins preamp 15's positive output to the dummy's negative one and so adds
G_C (v_16 + v_0). Folder m sums its five pairs, J_m = sum over p of s_p B_p tanh((u_mp - phi_p) / Lambda_p),
with u_mp the outputs of preamps m, m+4, m+8 and m+12 and, for the fifth pair, VREFN against VREFP (folders
0 to 2) or the dummy swapped (folder 3). The ring gives the 16 fine signals f_j = sum over m of W_jm J_m, and
their zero crossings are the model's transitions t_k, with slopes s_k = df_j/dv_d.

Every parameter comes from a block deck in `benches/model/`, simulated by the `model` bench at signoff's corner
from the same netlist as the other benches (the array from its extraction):

| deck | gives |
|---|---|
| ladder | T_0 .. T_32, and a second set with the kit's mismatch drawn (seed 11) |
| array | V(v_d) of the 17 nodes, and three columns of the output impedance, from which G_L, G_A and G_C are fitted (G z_k = e_k, least squares); then I = G V and one tanh a node |
| folder | each pair swept with the others held at the array's saturated output, J_p = v_out / Z_f, one tanh a pair |
| ring | W_jm from a test current into each folder's outputs, with the four folders and 16 fine amplifiers in place |
| chain | the transistors' own .dc transitions, against which the model is judged |
| comparators | the 16 fine comparators' offsets o_j, drawn with the kit's mismatch (seed 7) |
| noise | sigma_n at the input and sigma_c at a comparator input, estimated from `.noise` |
| delay | each transition's delay d_k at the ring, with the input rising and falling, near 24.93 MHz, and the power |

The record of 2048 samples (1021 cycles, -0.03 dBFS, at which an ideal quantizer reads 37.92 dB) passes
transition k at sample time t_n where

    x(t_n - d_k) > t_k + o_j / s_k + sigma_k z_nk,   sigma_k^2 = sigma_n^2 + (sigma_c / s_k)^2

with d_k the rising-input or falling-input delay as x rises or falls at t_n, z drawn per sample and
transition (seed 3), and the drawn ladder. The code is the count of transitions passed. The input is
delayed rather than each threshold moved by delay times slope, because at about 1.5 ns the second-order
term would reach 0.9 LSB at the peaks. The coarse decisions are taken as right, because the encoder corrects a coarse
error of up to 7 LSB.

## Crossing delays read after the fine amplifiers
The delay deck first read the fine signals at the amplifier outputs, where the latches see them. The delays
came out bowed, 2.0 ns at mid-range and 2.8 ns at the ends, and the model's SNDR at tt was 28.6 dB (a
`signoff sim` of the model bench made while designing). Against the 100 codes of the sine bench at tt (the
CI run of commit a9d2b95, through `quefold.model_sine`) the model then differed in 42 samples, and in 20 with
one common delay in place of the measured ones. Each latch's regeneration kicks its amplifier's outputs after the edge, and where the input passes a
transition slowly, near the ends of the range, the first zero crossing after the passage lands on such a
glitch. The latch has decided by then, so the glitch is not a delay that it sees. The deck now reads the
ring nodes, where a run at tt made while designing gave delays flat at about 1.5 ns with a 57 ps spread,
rising only at t1 to t3 and t61 to t63. The amplifiers add a delay common to all 16 paths (0.47 to 0.57 ns), which does not change
the SNDR. With the ring delays the model differs from the sine bench's codes at tt in 12 of 100 samples, by
1 LSB each (the record "Model against the near-Nyquist sine", `make model-sine CORNER=tt` on 88ff492).

## Open items
- The ring's delay spread over the 63 transitions is 54 ps rms at tt and 65 ps at slow_cold with the fine
  amplifiers and latches as its load (the model bench's delay deck, `signoff run` on 88ff492), against the
  20 ps that the plan gave it. It is a fixed pattern, carried as dynamic error in the
  SNDR budget, and the near-Nyquist sine meets its row at every corner with it.
- The power at tt is 6.09 mW, over the 6 mW stretch row by the fine amplifiers' 0.58 mW.
- The end code widths read 0.19 LSB at fast_hot and at the crossing of fast, hot and low supply, against
  0.2. Most of it is the interpolation ring's quarter-point pattern (about 0.08 LSB of DNL at every fold),
  and the rest is the end crossings' drift with temperature. The corrected-resistor ring is the remedy.
- At slow_cold every .dc point of `static` and `array` still needs gmin stepping, about 390 Newton
  iterations a point, while the same sweep with NB held by a fixed source takes 9. The bias loop is the
  cause, and `static` at slow_cold takes about 10 minutes with the extracted array.
- The ring unit (2.85/3.21) is short, so its head resistance dominates and its mismatch is about 1.1% per
  unit. It is in the 20-draw rows, and a longer unit of the same value on a wider strip would cut it.
