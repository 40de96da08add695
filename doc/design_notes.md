# Design notes

Each design failure met so far, with its cause and the fix taken, then the items still open.

## Closing resistor at 2.2 RA
With RC at about 2.2 RA, as first planned, the end crossings (preamp 15 and the dummy) sat well above their
ideal places at tt. The crossed neighbour of preamp 15 and of the dummy is fully switched across the whole
range, where an open array's next neighbour would be only partly switched, so the closure pulls harder than a
plain averaging resistor. RC is now 1/142 (about 46.5 kohm, 3.8 RA). The end error then moves from below ideal
at slow_cold to above it at fast_hot, centred rather than zeroed at tt, and the INL budget carries it.

## Bias start-up held off at slow_cold
A start-up device from PG into NG held the loop at a small fraction of its current at slow_cold, because PG
must fall below NG there. The start-up now feeds NG from VDD through a 1/4 device, switched off by a sense
device once NG is up.

## Bias start-up device and dc convergence
With the start-up feed at 1/1, every point of a dc sweep needed gmin stepping and the sweeps ran many times
slower. At L = 4 the feed is weak enough once the loop is up.

## Preamp pair offset
Input pairs of 16/0.5 left the crossing sigma after averaging well over the 1.2 mV budget. The pairs are now
32/1, which brought it within the budget over 20 draws at tt. Each input now carries 34 gates of 32 um2, so
the input capacitance is four times larger.

## Folder pair bandwidth
Folder pairs of 24/1 doubled the gate load on the preamps and cut the bandwidth at their outputs too far.
They are 16/0.5, which gives a much wider bandwidth at tt with the ring and latch load.

## Latch hysteresis
In the first latch the StrongARM outputs drove the NAND SR latch directly. A NAND input loads its node
according to the stored state, and that gave a large hysteresis, so the latch repeated its previous decision
for inputs well clear of its threshold on either side. Two inverters now isolate the StrongARM from the SR
latch.

## Static sweep with the latch array
The static bench first carried the 19 latches on the ring as its load. In .dc the latches' precharged
internal nodes and the SR latches need many Newton iterations and frequent gmin stepping, and a sweep point
took many times as long as without them, which would have put the 23 static runs well past CI's time. The
latch inputs are MOS gates that draw no dc current, so they load nothing in .dc. The top file therefore
holds the analog chain as `quefold_analog`, which `static` sweeps, and `quefold` adds the latch array to it
for the transient benches, where the latches load the ring.

## Static sweep at 125 C
At 125 C every point of a .dc sweep needs gmin stepping, for the whole chain and for a single folder alike,
while the same folder at 27 C (ff or tt models) steps once. Tighter or looser tolerances, a larger gmin,
rshunt and more iterations changed nothing. The sweep step is 5 mV, against 2 mV at first, which shortens
the fast_hot run. At tt the coarser step moved the transitions by a negligible amount against the 2 mV sweep,
because the fine signals are nearly odd about each crossing.

## Transient time
Ten clocks of the whole converter with the encoder were slow at tt with a 50 ps step limit. With KLU and a
200 ps step limit the same stretch takes far less time, and the transient benches use both.

## Encoder co-simulation
The sine bench at fast_hot stopped with "time reversal in Icarus Shim VPI" shortly after clock edges, and a
2 ns input bridge delay moved the reversals later by the same delay, at tt too. d_cosim cuts the analog step
short wherever the step has passed an encoder output by more than the model's output delay, which was 10 ps
against a 200 ps step limit, and where ngspice then rejected the shortened step it went back behind the time
that Icarus had reached. The output delay is now 2 ns, like a register and its output buffer, so no step
passes an output by more than it, and the input bridges are back at 10 ps. DOUT stays digital and the
benches write it with eprvcd, because a dac_bridge back into analog nodes added more cut steps. With these
the ramp and the three sine corners ran without a reversal in the CI run of ad8579a, and faster than before.

## Resistor widths the kit cannot draw
The first cut sized res_high_po at widths of 1, 2 and 4 um, but the kit draws it only at 0.35, 0.69, 1.41,
2.85 and 5.73 um, and Magic has generators for those alone. Every resistor now sits at a kit width with its
value kept, by the kit model's own head and body terms (R = 345.8 / (w + 0.155) + 325 (l + 0.247) / w):

| resistor | was | kit width | value | area for matching |
|---|---|---|---|---|
| preamp load | 2/36 | 2.85/51.81 | 6.05 kohm | 72 to 148 um2 |
| averaging, RA | 1/36 | 1.41/51.22 | 12.1 kohm | 36 to 72 um2 |
| closure, RC | 1/142 | four 1.41/49.28 in series | 46.6 kohm | 142 to 278 um2 |
| folder load | 4/54 | 5.73/77.9 | 4.49 kohm | 216 to 446 um2 |
| ring unit | 2/1.9 | 2.85/3.21 | 510 ohm | 3.8 to 9.1 um2 |
| bias resistor | 1/27.3 | 1.41/38.95 | 9.26 kohm | 27 to 55 um2 |

Every area grew, so every resistor matches better than before. The preamp loads, the averaging units and
the closure were shortened later for bandwidth (the section on the sine at slow transistors and 125 C). The closure is four pieces, each as long
as RA, so that the drawn closure is four resistor units and its head resistances are in the schematic. At
tt the static figures did not move. Before the change the CI run of ad8579a read DNL 0.15, INL 0.23 and end
widths 0.137 LSB, and after it the nominal run of `make mismatch200` at 9617704 (schematic array) reads
0.149, 0.233 and 0.137 LSB.

## Resistor mismatch was there all along
The first cut recorded that res_high_po drew no mismatch per instance, from a check whose ladder taps hardly
moved over 20 draws, and carried that as an open item. It was wrong. An operating point of the static
bench's own decks at tt reads the ladder tap T08 at a different voltage in each of samples 1, 2 and 3, and a
ladder alone under signoff's header spreads T08 over five samples as well. The kit's body model carries a
mismatch term scaled by 1/sqrt(w l) in every instance, so the 20-draw rows always carried resistor mismatch.
The deck of the earlier check was not kept, so what it measured can't be read back. Taps that hardly move
mean that its readings never came from separate draws, because one ngspice run draws its mismatch once and
keeps it across `reset` and `alterparam`.

## Start-up band at the corners between the extremes
The start-up bench held the final current within 20% of the tt current scaled with temperature alone. The
constant-gm current also follows the resistor's corner, so at ss, 1.71 V, 125 C with high resistors a loop
that had started ran well below the expected current, and at ff, 1.71 V, -40 C with low resistors well above
it, and the row failed. The band now comes from the same circuit at the same corner: a third copy of the bias
starts at full supply with its core gate set to half the supply, so it settles in the loop's on-state
whatever its start-up branch does, and both ramped copies must end within 5% of it. A copy without the
start-up branch still ends well inside that band when forced, while its ramped copies stay near zero current,
so the row fails only a loop that did not start.

## Latency
The datasheet and README gave 1.5 cycles of latency. The encoder takes F and C on the falling edge and
registers DOUT on the next rising edge, so DOUT changes one clock period after the sampling edge.

## Kickback through the interpolation ring
At fast_hot a slow ramp read up to 0.66 LSB rms against the ideal quantizer, against 0.31 at tt, and 30 of
its 73 in-range samples differed from the codes that the same corner's .dc transitions predict (4 at tt).
The transitions of rising fine crossings sat 0.33 LSB above their .dc places and those of falling
crossings 0.34 LSB below. These figures come from `make ramp-agreement` in an export of b804bbc (the record
"Ramp against the .dc transitions"). A crossing delay would move both kinds the same way, so the split
pointed at the latches. Each latch that had decided pulled its own inputs against its decision just after
the clock edge, and the ring carried that pull to a neighbour still resolving near its threshold, sooner
after the edge at fast_hot than at tt.

A fine amplifier (`fine_amp`) now stands between each pair of ring nodes and its latch, so the latch's
regenerating nodes only reach the amplifier's outputs, whose input pair sees a small drain swing. With it
the fast_hot ramp agrees with its own .dc transitions in every sample, and its rms error against the ideal
quantizer fell from 0.66 to 0.29 LSB (`make ramp-agreement` in the work tree of 9cd502b with the amplifier
added, in the same record). The amplifier is a new stage, so the plan was reviewed again before it was built
(design review rows 12 to 18).

## Latch offset against the signal at the latch
The chain's slope at the fine crossings (the static bench's `slope_min_vv` and `slope_max_vv` in the
`signoff run` of fb0a392) is 1.07 to 1.42 V/V at tt, 0.85 to 1.30 at slow_cold and 1.30 to 1.65 at fast_hot.
At the flattest crossing one LSB is about 13 mV at the ring at slow_cold, and a bare latch at its budget of
4 mV of offset sigma came to 0.30 LSB, which left the 34 dB SNDR row almost no margin. The fine amplifier's
gain divides the latch's own offset, and the comparator offset is set by the amplifier's 16/0.5 pair. The
latch offset bench (`latch_offset`) ramps the input by 0.2 mV a clock through 2 kohm at the ring's common
mode, taken from a folder with balanced inputs at the same corner. Over 20 draws at tt the comparator reads
1.86 mV sigma in the same fb0a392 run, and over 200 draws (`make mismatch200-comparator` at e0c771f) 2.02 mV,
with the coarse latch at 10.0 mV.

The amplifier's input pair is the one place where offset and ring load trade. Its 8 um2 of gate loads each
ring node with about 50 fF, and the ring's delay spread across its nodes at 153 MHz (the fine signals' rate
at the sine's steepest point) rose several times over with that load. A lower ring unit would cut the
spread but cuts the slope faster, and near 510 ohm the offset referred to the input is close to its best
for a given spread, so the unit was kept. The spread is a fixed pattern about the mean delay, which the
sine's fitted delay does not take up, and the error model carries it as each transition's own delay.

## Coarse and fine decisions apart at the near-Nyquist input
With the fine amplifiers in place the near-Nyquist sine read a few samples two folds wrong at tt and at
slow_cold, and its fitted delay then jumped to a wrong value, so the row failed by far. The fine path
(preamps, folders, ring and amplifier) saw the input with its whole front-end delay, while the coarse
latches took VINP and VINN directly. At the sine's steepest slope of about 5 LSB/ns the two decisions then
lay more than the 8 LSB apart that the encoder's fold correction tolerates, a coarse latch flipped ahead of
the fine code, and the fold index moved by two. The coarse inputs now pass through 10 kohm of res_high_po
into about 140 fF of nfet_01v8 gate inside the latch array, a delay of about 1.5 ns that follows the fine
path's resistor and corner. All three corners then read at most 1 LSB, with rms errors of 0.40, 0.55 and
0.42 LSB at tt, slow_cold and fast_hot in the `signoff run` of fb0a392.

## SNDR budget
Each term is an rms transition error in LSB, and the SNDR is 37.9 dB less 10 log10(1 + 12 e^2), where e is
their root sum of squares. Static INL is the rms of the endpoint-fit INL without mismatch (`inl_rms_lsb`,
from `signoff run` of commit fb0a392 in a fresh clone on 2026-12-22), and the offset term is the
comparator's 2.02 mV sigma over 200 draws (`make mismatch200-comparator` at e0c771f) at the flattest
crossing of that corner (`slope_min_vv` of the same fb0a392 run). The front-end mismatch is the mean of the
63 transition sigmas over 200 draws at tt (`make mismatch200` at 9617704). Noise is a hand estimate of
0.24 mV rms at the ring, since ngspice gives no noise in transient. The dynamic term was the ring's delay
pattern times the rms slope of the 24.93 MHz full-scale sine (3.54 LSB/ns). Its pattern came from an AC run
of the ring with its 16 amplifiers and latches at 153 MHz that was made while designing and not kept, so
that term and the sum of the terms are not given here. These are estimates for the error model to replace.

| term (LSB rms) | tt | slow_cold | fast_hot |
|---|---|---|---|
| static INL | 0.105 | 0.135 | 0.176 |
| comparator offset | 0.121 | 0.153 | 0.099 |
| front-end mismatch | 0.070 | 0.070 | 0.070 |
| noise (estimate) | 0.02 | 0.02 | 0.02 |

Without the amplifier the bare latch's 0.30 LSB would take the place of the comparator term at slow_cold.
It is about twice that term and the largest in the budget, which left no room for the dynamic error. The
error model, which carries each transition's own delay, has since replaced this budget, and its SNDR meets
the 34 dB row at every corner in the `signoff run` of 88ff492 (datasheet, Characteristics).

## Mismatch over 200 draws
Over 200 draws at tt (`make mismatch200` at 9617704, schematic array) the 63 transition sigmas lie between
0.065 and 0.085 LSB (t63), so the worst true 3 sigma is 0.26 LSB against the plan's budget of 0.33 and the
specification's 0.5. That run was also the first 200-draw run of the comparator bench, and it read two draws
at -10.5 mV, because those latches powered up with their output high and the bench took the power-up edge
as the first decision. The bench now searches for the rise after the first clock, and gives the coarse latch
a range of 80 mV, since its 200-draw sigma is 10 mV (`make mismatch200-comparator` at e0c771f, whose record
is kept). On the present circuit (`make mismatch200` on dd0aca8, whose record replaces that of 9617704) the
63 sigmas at the ring lie between 0.068 and 0.084 LSB (t36), 0.107 LSB rms after the amplifiers with 0.125 at
t63, and the two-stage comparator's offset reads 1.11 mV over the 200 draws. `make mismatch200` now holds
the comparator's 200 draws too, so the separate comparator target is gone.

## Drawn array and .dc convergence
The first layout drew each 32/1 input device as one two-finger device. Magic extracted half of those fingers
with source and drain exchanged, and ngspice then needed gmin stepping and many Newton iterations at every
.dc point, so the array bench timed out at slow_cold. Every device is now drawn as single fingers with the
drain on the same side, and a tt point now converges in a few iterations.

## Error model
`quefold/model.py` carries the converter as a chain of fitted blocks, in differential quantities. The ladder
gives the taps T_0 .. T_32 (T_0 = VREFN, T_32 = VREFP), and node i of the array (0 the dummy, i + 1 preamp i)
compares the input v_d with r_i = T_(2i+2) - T_(30-2i) (the dummy with T_0 - T_32). Each preamp steers

    I_i = A_i tanh((v_d - r_i - x_i) / L_i)

into the array, whose outputs are V = G^-1 I. G holds G_L at every node, G_A between neighbours and G_C across
the crossed closure, which joins preamp 15's positive output to the dummy's negative one and so adds
G_C (v_16 + v_0). Folder m sums its five pairs, J_m = sum over p of s_p B_p tanh((u_mp - phi_mp) / Lambda_p),
with u_mp the outputs of preamps m, m+4, m+8 and m+12 and, for the fifth pair, VREFN against VREFP (folders
0 to 2) or the dummy swapped (folder 3). The nominal phase phi_mp = phi_p is the same in every folder. The
ring gives the 16 fine signals f_j = sum over m of W_jm J_m, and their zero crossings are the model's
transitions t_k, with slopes s_k = df_j/dv_d.

Every parameter comes from a block deck in `benches/model/`, simulated by the `model` bench at signoff's corner
from the same netlist as the other benches (the array from its extraction). A drawn run switches the kit's
mismatch on with a fixed seed.

| deck | gives |
|---|---|
| ladder | T_0 .. T_32, and a second set drawn (seed 11) |
| array | V(v_d) of the 17 nodes, and three columns of the output impedance, from which G_L, G_A and G_C are fitted (G z_k = e_k, least squares); then I = G V and one tanh a node. A drawn run (seed 13) gives each node's x_i against the taps of its own drawn ladder |
| folder | the pairs of four folders with shared inputs, each pair swept with the others held at the array's saturated output, J_p = v_out / Z_f, one tanh a pair; the nominal pair is the mean of the four. A drawn run (seed 17) gives phi_mp of the 20 pairs |
| ring | W_jm from a test current into each folder's outputs, with the four folders and 16 fine amplifiers in place |
| chain | the transistors' own .dc transitions, against which the model is judged |
| comparators | the 16 fine comparators' offsets o_j, drawn (seed 7) |
| noise | sigma_n at the input and sigma_c at a comparator input, estimated from `.noise` |
| delay | each transition's delay with the input rising and falling, at the record's amplitude, and the power |

The record of 2048 samples (1021 cycles, -0.03 dBFS, at which an ideal quantizer reads 37.92 dB) passes
transition k at sample time t_n where

    x(t_n - d_k) > t_k + o_j / s_k + sigma_k z_nk,   sigma_k^2 = sigma_n^2 + (sigma_c / s_k)^2

with d_k the rising-input or falling-input delay as x rises or falls at t_n, z drawn per sample and
transition (seed 3), and the drawn ladder. The code is the count of transitions passed. The input is
delayed rather than each threshold moved by delay times slope, because at about 2 ns the second-order
term would reach 1.6 LSB at the peaks. The coarse decisions are taken as right, because the encoder corrects a
coarse error of up to 7 LSB.

### Crossing delays
The delay deck drives the whole converter, latches clocked, with the record's amplitude (0.498 V peak
differential) at 39/80 of the clock (24.375 MHz) for 870 ns. Its input period is 2.051 clock periods, so the
passages of a transition slide by 1.03 ns against the clock every period and cover the clock period in 20
periods, where the record's own frequency would take 170. The input's slope is 2.2% below the record's. The
fine signals are read at the fine amplifier outputs, where the latches see them.

A passage is timed from the input's crossing of the .dc transition t_k to the first crossing of its fine
signal, in the direction that the passage gives it, within 5 ns. Only passages whose fine signal crosses
within the last 5 ns before a rising clock edge count. A latch decides on its input as it stands at the edge,
with the latches in reset before it, while a crossing in the evaluation half or just after either edge is
moved by the latches' load (up to 1 ns more delay at the amplifier outputs) and by their kickback, which no
decision sees. Each d_k is the mean of the four to seven passages counted in its direction. At tt the counted
passages of one transition spread by 13 ps rms (`delay_passage_spread_ps`), and the means of alternate
passages differ by 6 ps rms (`delay_halves_ps`). Read at the ring, where the signals are quieter, the windowed
delays agreed with a run at 1021/2048 of the clock within 5 ps for the transitions that this run placed in
the window (t15 to t49), and within 15 ps at t1 to t3 and t61 to t63 compared at equal clock phase (runs at tt
made while designing).

Near the ends the input turns about 1 LSB beyond t_1 and t_63, slowly, and the front end can swallow that
excursion, so that the fine signal neither leaves nor comes back. A passage without its crossing is accepted
only where one of the two excursions that it bounds goes less than 2 LSB beyond the level, and is counted in
`delay_swallowed_passages`. Where a transition is never timed in one direction, because the input never
passes it (`delay_unpassed`) or because its fine signal does not follow it within the window
(`delay_unflipped`), it takes the delay of the nearest transition timed in that direction and the bench
names it in a note. The model then still flips such a transition, so it reads optimistic there.

The bench prints the mean delay of the input entering the top and bottom eighths (rising through t_56 ..
t_63, falling through t_1 .. t_8) and of it leaving them, each less the mean over t_17 .. t_47
(`delay_ends_entering_ps`, `delay_ends_leaving_ps`). The deck takes about 130 s at tt and 170 s at
slow_cold (43.5 clocks).

### Draws
Each sigma is pooled over the identical devices of one drawn run, sigma^2 = sum d^2 / nu, with d a device's
drawn value less its nominal one. Its relative standard error is 1 / sqrt(2 nu).

| sigma | from | devices | nu | standard error |
|---|---|---|---|---|
| preamp offset x_i (V) | drawn array less nominal | 17 | 17 | 17% |
| folder pair phase phi_mp (V) | drawn folders less nominal | 20 | 20 | 16% |
| ladder unit, relative | drawn tap differences over nominal, each ratio over their mean | 32 | 31 | 13% |
| comparator offset o_j (V) | drawn offsets less their mean | 16 | 15 | 18% |

The ladder's ratios are taken over their mean because its ends are held by the references, and the
comparators' offsets about their mean because the deck has no nominal run and their systematic offset is
common to all 16. Each of 200 draws (numpy's generator, seed 5) takes fresh values on top of the nominal
parameters with the crossing delays and the noise estimate:

    x_i + sigma_x z,   phi_p + sigma_phi z (each of the 20 pairs),   o_j = sigma_o z,
    T_k = T_0 + (T_32 - T_0) sum over u < k of U_u (1 + sigma_U z_u) / sum over all u of U_u (1 + sigma_U z_u)

with U_u = T_(u+1) - T_u the nominal units and z a fresh standard normal each. The bench prints the lowest and
the median SNDR of the draws (`sndr_draws_min_db`, `sndr_draws_median_db`), and the project row
`model_draws_sndr` holds the lowest to 34 dB.

## Crossing delays read after the fine amplifiers
The delay deck first read the fine signals at the amplifier outputs, where the latches see them, and timed
each passage to the first zero crossing that followed it. The delays came out bowed, longer at the ends of
the range than at mid-range, and the model's SNDR fell well below the 34 dB row while its codes differed from
the sine bench's in many samples. Each latch's regeneration kicks its amplifier's outputs after the edge, and
where the input passes a transition slowly, near the ends of the range, the first zero crossing after the
passage lands on such a glitch. The latch has decided by then, so the glitch is not a delay that it sees.

The first fix read the ring nodes instead, ahead of the amplifiers, where the kickback does not reach. The
delays there are nearly flat over the range (1.41 to 1.64 ns over the transitions at tt in the `signoff run`
of 88ff492), and the amplifiers add a delay common to the 16 paths, which does not change the SNDR. With the
ring delays the model differs from the sine bench's codes at tt in 12 of 100 samples, by 1 LSB each (the
record "Model against the near-Nyquist sine", `make model-sine CORNER=tt` on 88ff492).

A window before the clock edge has since replaced the reading at the ring. The deck again reads the
amplifier outputs, where the latches see the signals, and times only the crossings within the last 5 ns
before a rising clock edge, while the latches are in reset. That keeps the latches' kickback out of the
delays (Error model, Crossing delays).

## Floorplan and wires between blocks
The preamp array is one row of 17 slots at a 39.41 um pitch, 695 by 76 um, with the dummy in slot 0 and
preamp i in slot i + 1. The ladder lies under it as a row of 32 units, so that each even tap drops about
10 um into the reference column of its slot, and its tap capacitors are drawn over the array and the ladder.
The four folders sit side by side above the middle of the row (in the order 0, 1, 3, 2, at 100 um pitch), with
a channel of 34 tracks between them and the array's outputs. The interpolation ring lies over the folders in
four tracks of eight units, folded so that the columns hold the fine signals in the order 0, 15, 1, 14 .. 7,
8, each with N(j) over N(j+16), and each fine amplifier sits under its own two nodes (the section on the
ring drawn). The amplifiers and the fine latches form a row of 16 cells at 16 um pitch above the ring, in
the ring's column order, the three coarse
latches and the clock driver at its left end, and the encoder above them. The bias sits at the array's left
end.

Every net between blocks carries a capacitor at 0.15 fF/um, the figure that Magic's extraction gives the
array's own tap tracks (metal 2, 0.8 um pitch, 30 fF at the 0 um long T16 track to 156 fF at the 800 um long
T02 track). These stay until a top cell wires the blocks and is extracted.

| net | count | length (um) | estimate (fF) |
|---|---|---|---|
| array output to its folder | 34 | 420, matched | 63 |
| folder output to the ring | 8 | 150, matched | 23 |
| ring node to its fine amplifier | 32 | 20 | 3 |
| amplifier output to its latch | 32 | 10 | 2 |
| even tap into the array | 15 | 10 | 2 |
| coarse taps T08, T16, T24 to the coarse latches | 3 | 310, 460, 620 | 46, 69, 93 |
| input from the array's pins to the coarse latches | 2 | 460 | 69 |
| NB to the folders and amplifiers | 1 | 550 | 83 |
| clock to the 19 latches | 1 | 400 | 60 |

The array's outputs to the folders run up to 420 um, and every line is drawn as long as the longest, so
that every preamp output carries the same load. The preamp outputs set most of the front end's delay: a
spatially smooth pattern across the array sees only the loads, so its time constant is the 4 kohm load times
the node's capacitance, and each 10 fF there adds about 40 ps. Two other arrangements were tried on
transistors before the fix was sized (the record "Near-Nyquist exploration on transistors"). Lines of their
own lengths give the end preamps, whose crossings the record's peaks barely pass, the most load. Folders
spread along the row, each pair over its own preamp, leave 5 fF on the array outputs but 150 fF on every
folder output, and read 33.2 dB of SNDR at tt against 34.4 dB with matched lines.

## Near-Nyquist distortion on transistors
The `sndr` bench converts 127 cycles in 256 clocks at -0.03 dBFS on the whole converter with the encoder.
On the cells of 7dfb15f, without wires between blocks, it read 35.23 dB of SNDR and 41.22 dB of SFDR at tt,
the largest spur the third harmonic, where the error model of that commit read 36.0 and 47.9 dB on its own
record. With the estimated wires the same record fell to 34.40 dB and 39.17 dB, below the 35 dB row. The
error map showed two mechanisms.

The ladder taps moved with the input. The reference devices' gate charge follows the pairs' common sources,
so the taps carry a disturbance at twice the input frequency, up to 20 mV peak to peak at the middle taps.
Its part that is symmetric between mirror taps (T(2i+2) and T(30-2i)) cancels in each quad, but the
antisymmetric part, up to 12 mV peak to peak between T08 and T24 at tt, moves preamp i's reference
difference with the input's slope. That is a delay, largest at the quarter points of the range, and it shows
as a W-shaped crossing delay against level. These tap waveforms come from 261 ns transients of the same
deck variants at tt, also not kept. With the matched wires, 10 pF on each even tap took 0.34 dB of SNDR
back, ideal taps 0.33 dB and halving the ladder's units 0.92 dB for 0.24 mW. With the folder pairs at 8/0.5
the capacitors took 0.48 dB and halving the units only 0.11 dB more, so the ladder keeps its units.

The front end swallowed the input's last LSB at its peaks. At -0.03 dBFS the input stays above t63 (and
below t1) for about 1.5 ns a period, and the fine signal of such a transition rises late and falls early by
the front end's filtering, so that with the wires at tt it never crossed at all and the peaks read 62 and 1.
The model's crossing delays show it as a rising delay far longer than the falling one at t61 to t63 (and the
reverse at t1 to t3), and the model now flips a transition only for an excursion longer than the two delays
differ (the error-model section). The cure is a faster fine path, and the preamp outputs weigh most. The
folder pairs, whose gates are most of an output's load besides the wire, went from 16/0.5 to 8/0.5, which
also squares the folds less and lowered the static DNL and INL at every corner. The fine amplifier's output
pole, 20 kohm against the latch's input pair, was the slowest of the rest, so its loads went to 15.3 kohm and
the latch pair to 8/0.5. Each of these was tried alone at slow_cold, the worst corner, before they were
combined.

The fix therefore has four parts: folder pairs of 8/0.5, six 30/30 mim capacitors (about 10.8 pF) on each
even tap, fine amplifier loads of 15.3 kohm and a fine latch pair of 8/0.5. The slower fine path also moved
the coarse input delay from 10 to 16 kohm, because the coarse and fine decisions of the record had drifted
7 to 8 LSB apart, at the edge of what the encoder corrects. From discharged taps the ladder now settles
within 0.1 LSB in 0.41 to 0.47 us at tt (a transient of the ladder alone with its references stepped up
in 1 ns, not kept), which the power-down mode will need to allow for. The comparator's offset sigma rose
from 1.86 to 2.10 mV over 20 draws at tt (`signoff sim ... latch_offset --samples 20` on 9e2651a), and to
2.18 mV with the amplifier tails below (the CI run of 40eb309), against the 2.5 mV row.

## Power under the stretch row
The fine amplifiers' 20 uA tails had taken the converter to 6.09 mW at tt, over the 6 mW stretch row. The
smaller latch pairs lowered the clock's load, and the sine bench read 6.03 mW on 9e2651a (`signoff sim ...
sine` at tt). The amplifier tails are now two 3.6/1 devices for 18 uA, and the converter reads 5.97 mW in the
CI run of 40eb309. The sndr bench read 35.79 dB at slow_cold, the worst corner, both before the change (on
9e2651a) and after it (on c679b23, `make model-sndr`), and 36.09 and 36.14 dB at tt.

## Corrected interpolation ring
The plain ring of 32 equal units put a period-4 pattern on the DNL, ±0.1 to ±0.2 LSB at every fold, and most
of the end code widths' error (0.175 LSB at fast_hot in the CI run of 40eb309, against 0.2). With two pure
sine folds 45 degrees apart, equal units put the quarter crossing at 10.80 degrees rather than 11.25, and outer
units 1.082 times the inner ones would correct it. The pattern measured here is several times larger, because
the tanh pairs' finite range squares the folds.

The ring's inner nodes carry no dc load, since the fine amplifiers are gates, so each inner node divides
between the two folder nodes beside it, and a ring whose four-unit steps keep their total leaves the folder
nodes' voltages as they were. With the unit beside each folder node ρ times the two between, node 1 of a
step sits ρ / (2ρ + 2) of the way to the next folder node and node 2 halfway (`model.regraded`, and
`model.ring_weights` for the whole network). `python3 -m quefold.grading` applies this to the model's fitted
parameters and to the transistors' own .dc fine signals, whose recombination is exact (the record "Grading of
the interpolation ring"). On the plain ring's runs at the three corners the model's worst DNL is lowest at
ρ = 1.31 (0.071 LSB) and the transistors' at ρ = 1.22 (0.065 LSB). The model's fitted folds give a larger
quarter-point pattern than the transistors (0.152 against 0.107 LSB at tt with equal units), so its optimum
lies higher. The ring uses ρ = 1.25, where the model reads 0.091 and the transistor recombination 0.078 LSB at
its worst corner. The optimum hardly moves with the step's total: in a script that was not kept, the model's DNL
at ρ = 1.25 changed by at most 0.003 LSB between 2 and 1.6 kohm a step.

The static bench confirmed it with the graded ring from its schematic (`signoff sim ... static` at the three
corners, on the cells of c693b1c with 2 kohm steps): DNL 0.048, 0.053 and 0.079 LSB, INL 0.140, 0.218 and
0.182 LSB, end widths 0.011, 0.026 and 0.048 LSB at tt, slow_cold and fast_hot. With 1.5 kohm steps and the
folders and ring drawn (the same bench on the cells of 11c6154) it read DNL 0.054, 0.059 and 0.082 LSB, INL
0.148, 0.213 and 0.185 LSB and end widths 0.015, 0.031 and 0.048 LSB.

## Delay spread of the graded ring
The grading raised the ring's delay spread on the `ring_delay` bench from 59.3 to 67.1 ps at tt (schematic,
plain against graded at 2 kohm a step, `signoff sim signoff/interp_ring.toml ring_delay --schematic` on
2026-12-23, as every spread in this section). The inner nodes lag the folder nodes by the ring's own RC with the
amplifiers' gate load, and longer outer units add to it. The spread scales with the step's resistance, so the
steps went to 1.7 kohm (56.4 ps on the schematic), and after the drawn heads added their capacitance to
1.5 kohm. Three drawings were tried, each with `signoff sim signoff/interp_ring.toml ring_delay` at the
three corners:

| attempt | tt | slow_cold | fast_hot |
|---|---|---|---|
| plain ring, 2 kohm steps, schematic (the rows' limits) | 59.3 | 65.0 | 54.4 |
| graded, 2 kohm, two rows in column order, closing joins as 257 um met5 lines | 101.8 | 112.8 | 92.7 |
| graded, 1.7 kohm, folded rows | 63.0 | 69.8 | 57.2 |
| graded, 1.5 kohm, folded rows | 55.2 | 61.2 | 50.2 |

In column order the two closing joins (N15 to N16 and N31 to N00) cross the block, and their 36 fF on N00 and
N16 alone added about 35 ps (the schematic ring with 33 fF on each of those nodes read 96.3 ps at tt, in a
deck variant that was not kept). Balanced dummy lines on the other folder nodes would have slowed every folder
node, so the ring is drawn folded: the columns hold the pairs in the order 0, 15, 1, 14 .. 7, 8, each unit
spans two columns, and no join crosses the block. Every node then carries about 6.2 fF (N00 8.5 fF, in the
1.7 kohm cut), most of it from the two resistor heads, which still raised the spread over the schematic's. Lower steps cut
the slope at the fine crossings with the folder nodes' swing: at 1.5 kohm the static bench's smallest slope
is 0.746 V/V at slow_cold against 0.89 with the plain ring (`signoff sim ... static` at the three corners
with the drawn folders and ring, on the cells of 11c6154), so the comparator's offset referred to the input
is about 19% larger there.

## The ring drawn
The ring is 320 by 28 um in four tracks, units 0 to 7, 8 to 15, 16 to 23 and 24 to 31 from the top, so that
it winds inwards and no join crosses another. Every unit lies turned the same way, with its neighbours in the
track 32 um away, and outer-grade dummies close every track. Joins are 1 um met1 straps of 10 to 12 um, about
1.3 to 1.5 ohm, under 2% of the 83 ohm grading step. The turning units 7, 15 and 23 reach the next track on 0.8 um
met2, about 4 ohm, and unit 31 climbs three tracks to N00, about 7 ohm (1.7% of its unit). Straps as wide as
the heads added about 4 fF to every node and 4 ps of spread in an earlier cut at 1.7 kohm, so they are 1 um
wide.

## The folder drawn
The folder is 87 by 45 um, inside the 100 um pitch of the floorplan. Each pair is common-centroid (dummy, A,
B, B, A, dummy), each 8/0.5 device two 4/0.5 fingers, and each tail a row of its four 16/1 devices between
dummies with their inner nodes kept. Folded in two, a 77.9 um load extracts 5% short, which fails LVS, so the
two loads lie straight and side by side over the transistors. FP and FN at 0.8 um apart coupled 9 fF in an earlier cut, so
their tracks run 3 um apart (4 fF). The drawn capacitance costs the folder's bandwidth about 8% (`folder_bw`:
249.5 MHz on the schematic and 229.8 MHz drawn at tt with the 1.5 kohm ring). That is the folder output
loaded by the ring, the other folders and the 16 amplifiers through 3 kohm drive, and it misses the
architecture's 500 MHz budget for the folder even on the schematic: in deck variants that were not kept, ideal
drive read 284 MHz and the deck without the amplifiers 383 MHz (2 kohm ring, tt). The row holds the drawn folder to 90% of its
schematic's figure at slow_cold. The converter's near-Nyquist figures, which this pole sets with the
preamp outputs, are judged on the `sndr` bench.

## Blocks of an analog configuration from their schematics
The first `interp_ring` and `folder` configurations listed the other blocks in `[library]`, and signoff
failed every row with "has no layout yet", because an analog configuration takes a listed block as one to be
drawn. Their decks now include every other block's schematic themselves, as the preamp array's bench does,
and only the drawn block is listed.

## Time-outs of the drawn blocks' .dc chains
The first CI run with the two new configurations (on 11c6154, stopped once it had failed) timed out the
folder's and the ring's .dc chain at slow_cold after 7 and 5 minutes, though each took about 3 minutes alone.
Every .dc point there needs gmin stepping for the bias loop, and four configurations side by side had loaded
the machine to about 14 runs on 8 cores. Those benches now allow 20 minutes, `static` 40, and the drawn
blocks' configurations run on two cores each beside the converter's. The next run (on b7564a3, stopped
once it had failed) timed out the model bench at slow_cold after 20 minutes, and its slow_cold `sndr`
record took about 38 minutes against a time-out of 38, so the model bench now allows 45 minutes and `sndr`
60.

## Two-stage comparator with offset averaging
With the kit's mismatch the fine comparators cost the transistor record about 1.4 dB at slow_cold, because
their 2.43 mV at the ring is 0.21 LSB at the flattest crossing there. Trim is ruled out, so each comparator
is now two amplifier stages with offset averaging between them (`fine_amp_array`). The first stage
(`fine_amp`, 12/0.66 at 36 uA, 15.3 kohm) sits on the ring. Its outputs are joined to their neighbours by
32 units of 1.7 kohm, and because f16 = -f0 the two closing units cross, as the preamp array's closure
does. The second stage (`latch_driver`, the latch's own 8/0.5 pair at 18 uA) drives the latch, so no
latch loads the averaging node. The model's comparator deck at slow_cold now reads 1.46 mV at the ring,
0.46 mV of it the latch's (`make sndr-draws` on 3821314), and the goal of 1.17 mV is not met. Power at tt
rose from 5.97 to 7.03 mW. The five attempts are in the record "Fine comparator offset without trim:
attempts", and the failures met on the way are below.

### Second stage on the averaging node
The first attempt used the same 16/0.5 amplifier as the second stage. Its gates load the averaging node
with about 36 fF more than a latch did, so the first stage's pole fell from 489 to 181 MHz and the whole
comparator's to 163 MHz (a scratch .ac deck of the slice at tt). A linear pole after the fold still acts on
the input's amplitude, since each fine signal is linear in the input across its crossing, and the sine's
peak codes read one code towards mid-scale. The record without mismatch fell to 34.89 and 33.98 dB at tt and
slow_cold. The second stage now carries the latch's 8/0.5 pair, which put the node back near the load that it
had before.

### Gain at the averaging node
With the 8/0.5 second stage at 18 uA the first stage's gain on the cyclic pattern was only 2.12 at
slow_cold, because the averaging takes some of the signal where neighbours differ, and the chain's gain was
5.1 to 5.4. The second stage's and the latch's offsets then reached the ring nearly whole (2.2 mV sigma over
six samples). A larger load would have slowed the averaging node again, so the first stage's current doubled
to 36 uA, which doubled its gain at the same pole. At 9 uA the second stage gave a gain of only 1.33 and
passed the latch's offset through, so it stayed at 18 uA.

### Signal current in the averaging units
Between neighbours one LSB apart the first stage's outputs differ by about 47 mV at slow_cold, so every
averaging unit carries the signal's own current along the ring, about 28 uA at 1.7 kohm. A unit's mismatch
then turns that current into an offset at its nodes. The units are 2.85/13.7, whose area holds that share
well under the first stage's own.

### Folder bandwidth with the faster first stage
At 36 uA the first stage's gain of about 4 multiplied its 16/0.5 pair's gate-drain overlap onto the ring,
and the folder's bandwidth row read 206.6 MHz at slow_cold against its 208 MHz. The pair is now 12/0.66,
with the same gate area and three quarters of the overlap, and reads 213.9 MHz. Its gain at tt fell by
about 9%.

### Offset common to every comparator
Every one of eight slow_cold samples of the third attempt put a positive offset on the second stage (0.02 to
1.90 mV at the ring, mean 0.53), while the run without mismatch reads zero. The cause was not found. An offset
that every comparator shares moves every transition alike and costs no SNDR, and the sigma rows take it out.

### Offset bench time-out
With the amplifier array in it, the comparator offset bench takes about 2.7 minutes at tt and 4.5 at
slow_cold, and three of ten slow_cold samples of the first attempt ran past its 3-minute limit and gave no
figure. The bench's limit is now 10 minutes.

### Diagnosis runs ended from outside
A first seed-4 diagnosis of the circuit before this change ran beside the attempts. Its first runs were ended by a kill by process name meant for other runs
on the machine, and the restarted ones had not finished when their session stopped. A kill on this machine
must name the run folder.

### Comparator deck sigma between two CI runs
The comparator deck's pooled sigma read 2.01 mV in the signoff run of 40eb309 and 2.43 mV in that of
8a96c6b with no change to the comparators. The folder that the deck placed ahead of them had moved from its
schematic to its extraction, 62 devices in place of 32, so the kit's per-instance draws of one fixed seed
reached the comparators shifted. The same deck read 2.0101 mV with the schematic folder spliced in and
2.4288 mV with the extracted one, and the 16 offsets of the two runs are uncorrelated (r = -0.20). Both are
ordinary draws, since a sigma pooled over 16 comparators has an 18% standard error. The comparators now come
first in the deck.

### Model's draws against the transistors'
The eight-seed record at slow_cold reads a mean of 35.58 dB and a spread of 0.64 dB, the model's 200 draws
35.83 and 0.24 dB (`make sndr-draws` on 3821314). Welch's test does not separate the means (p = 0.30), and
eight seeds could show a difference of 0.53 dB. The spreads differ (F test, p = 2e-7). Drawn on the sndr
bench's own 256 clocks and without noise, as `make sndr-draws` now draws them (2eed37e), the model reads 35.88
and 0.26 dB (F test, p = 3e-6), and the next section finds why.

## SNDR over mismatch: where the transistors lose it
The runs are in the record "SNDR cost of mismatch at slow_cold" (seeds 1, 4 and 7, with block groups
quietened by `mult=1e4`, and the .dc transitions of seeds 1 to 8 in the converter's own netlist).

On the slow record (13 cycles in 256 clocks, 2.54 MHz) mismatch adds 0.16 to 0.43 of 1e-4 of the signal's
power, the front end and the comparators about equally, and the model's draws spread as the transistors'
do (0.23 and 0.23 dB). Near Nyquist the same seeds add -0.32 to 1.02 of 1e-4, the block shares no longer
add up, and seed 7 reads above the run without mismatch. The comparators carry most of seed 1's cost and
the latches' own draws little of any seed's.

The spread near Nyquist comes from t1 and t63. At -0.03 dBFS the input turns about 1.2 LSB beyond them, and
after the front end's loss at the peaks the fine signal after the amplifiers gets past its crossing by only
13 to 35 mV where its .dc sweep gives 100 to 118 mV at about 87 mV a LSB, so by 0.15 to 0.4 LSB (seed 4's
t63, moved 0.39 LSB out, is not passed at all). A draw of t1 or t63 therefore decides whether whole groups of peak samples read the
end codes, and those two transitions carry more mismatch than the rest: 0.17 LSB rms after the amplifiers at
t1, t2, t62 and t63 against 0.11 in t5 .. t59 (seeds 1 to 8), in both the front end and the stages. At tt
the 200 draws of `make mismatch200` (dd0aca8) read 0.106 to 0.125 LSB at the same four and 0.107 in the
middle, so the ends draw wider at slow_cold, or the 32 end values of eight seeds (an rms uncertain by about
a quarter) read high. Why the ends draw wider was not isolated. One candidate for the stages is that a first stage near an end has
neighbours beyond full scale, whose fine signals no longer fold, so the averaging there has fewer stages to
spread its offset over.

The model misses both. It represents the loss at the peaks by each transition's rising and falling crossing
delays, and at t1 and t63, where the input turns within about an LSB, the two delays leave the model's record
passing them by about 0.8 LSB. It draws the comparators' offsets from the cyclic
pattern of mid-range, equal at every transition. Fed with a seed's own transitions after the amplifiers, it
misses seed 1 by 1.2 dB near Nyquist with the nominal delays, and seed 4 by 0.9 dB with the seed's own
delays, so the 0.3 dB that it should hold for a diagnosed seed is not met. Two terms for the end transitions were
tried on the draws in scratch runs that were not kept: t1 and t63 passed only beyond their loss at the
peaks (0.96 LSB, from the delay deck's fine signals as `quefold.delay.peak_overdrive` reads them, scaled to
each record's frequency as one pole would), and 0.157 LSB more sigma at the four end transitions. Together
they raised the near-Nyquist spread from 0.26 to 0.41 dB but the slow record's from 0.23 to 0.32 dB, so they
do not reproduce the transistors, and neither was built into the model. `signoff/pending` lists the
difference.

### Offset deck in the converter
The first diagnosis measured the 16 comparators' offsets in the converter with ideal sources at their
inputs and a clocked ramp through all of them at once. Its 52 clocks ran for more than 1 h 45 min without
finishing, since the ramp held all 16 latches near balance on every clock and each decision forced tiny time
steps. The offsets are not needed on their own: the .dc transitions after the amplifiers hold every offset but
the latch's, so the diagnosis now reads them from a .dc sweep of the converter's own netlist (about 10
minutes at slow_cold) and quietens the latches in the transient runs that it compares with.

## Power-down and wake-up
PD gates the bias: it holds NG low and PG high, pulls NB to VSS so that every tail turns off, and holds the
start-up node SU low with the loop, since the 0.2 uA pull-up would otherwise lift SU and the feed device would
conduct from VDD into the held NG (the `pd_startup_hold` fault reads 32.9 uA at tt). The clock driver's first
stage is a NAND with PD's complement, so the latches stay in reset with their SR stages holding F and C.
The ladder stays on, because its taps carry about 10.8 pF each and would take about 0.45 us to charge again;
its current comes from VREFP, not VDD, and the user can remove it there.

With every tail off, the VDD current that remains is leakage and the start-up pull-up: 0.37, 0.26 and 22.1 uA at
tt, slow_cold and fast_hot in the power-down bench (the CI run named in the datasheet). At tt and slow_cold most
of it is the pull-up's current into the held SU node, since the bias's power-down copy in the start-up bench,
with every tail on NB, draws 0.27 and 0.20 uA there. At fast_hot the 19 latches, held in reset, leak about
1 uA each (the record "Power-down current by block"): the fine latches 16.3 uA, the coarse ones 3.1 uA, the
clock driver 2.0 uA, the bias 0.7 uA, and every stage on NB less than 0.1 uA.

On release three capacitors kick the loop. A 10/2 gate from PD's complement lifts SU above 1 V at once,
where the pull-up alone took a microsecond, so the feed device lifts NG. A 20/20 pmos in its own well on NG,
driven by the same edge, lifts NG towards its working level, and another on PG, driven by a buffered copy of
PD, pulls PG down, so the core and every mirror start at once and charge the tails on NB (80 folder tail
devices among them). The bias current settles within 2% in 0.49, 0.71 and 0.27 us at tt, slow_cold and
fast_hot, and the kick on NG also shortens the start from a supply ramp to 0.45, 0.46 and 0.46 us
(0.90, 1.22 and 0.69 us before).

The encoder synchronises PD with two flops on the free-running clock and then stops every other register's
clock with a latch-based gate, clearing DOUT, OVR, READY and the wake-up count. READY rises 38 gated clocks
after PD's synchronised fall, about 0.8 us after PD falls, which follows the bias's own settling at the
slowest corner with a margin. The codes are within 1 LSB 0.215, 0.195 and 0.175 us after PD falls at
tt, slow_cold and fast_hot (the CI run of 21a871c), long before the bias current has settled to 2%, so READY
is about four times later than the codes need.

### NB boost on a detector
The first release kept the core's start from SU and added a boost on NB: four more mirror units from PG into
NB through a switch that a detector opened while NB lay below a quarter of its current. The boost units
doubled PG's capacitance, while the core, with NG held at the feed device's level of about 0.58 V, pulled PG
down slowly, and the node between the boost units and their switch then drew a current that decayed over
microseconds after the boost ended. The release settled in 4.4 us at tt (a scratch run of the start-up bench,
not kept). The boost and its detector were removed, and the 1/1 device on SU that pulls PG down directly
starts every mirror at once instead.

### The start-up fault and the kicks
In the CI run of 6348847 the `startup_branch` fault, the bias without its start-up branch, was not caught:
its start-up bench settled in 0.45 to 0.46 us from the 1 us ramp and within the 1 ms ramp at every corner.
The release kicks are capacitors from PD's complement and its buffered copy, and during a supply ramp with
PD low the complement rises with VDD, so the 20/20 pmos on NG couples the ramp into the core's gate and the
one on PG holds the mirrors' gate below VDD, and the loop starts without the branch (as it also did with
both, 0.45 us against 0.90 us before). With the branch and the NG kick left out the fast ramp still started
the loop at fast_hot, through the PG kick; with the branch and all three kicks left out it stayed off after
the 1 us ramp at every corner (scratch runs of the start-up bench at the three corners). The fault now leaves
out the branch and the kicks, a bias with no start device at all. The branch stays: the kicks act only on
an edge, and a supply that rises slowly enough gives them too little current to lift NG.

### CI past the hour
The CI run of 6348847 took 69 minutes. The modes' benches added about 1900 s of simulation to the spec
check, and the closing-resistor fault then ran the model bench's eleven decks at three corners one after
another for 1203 s on an otherwise idle machine. The model bench now runs four decks at a time, and the
comparators' .dc takes 2 mV steps. The faults took 339 s and the whole run 49 minutes on 46c9851.

### Block currents in power-down
`benches/diagnosis/pd_blocks.py` reruns a power-down run with each block's VDD pin on a 0 V source of its
own. At fast_hot it reads the leakage by block (the record "Power-down current by block"). At tt and
slow_cold the same netlist, whose only change is those sources, ran for more than 12 minutes without
finishing, where the bench itself takes about 95 s, and it stopped with a time step too small at fast_hot
until a 1 Tohm shunt was put on every node. The cause was not found. At those corners the bias's own
power-down current comes from the start-up bench's power-down copy instead.

### Start-up devices and the converter's .dc
The second release held PG high in power-down with a pmos switch, pulled PG down at start-up with a 1/1
device while SU was high, and fed NG through a 2/1 device. It settled in 0.35 to 0.46 us, but every .dc point
of `static` then needed gmin stepping at every corner (all 482 points of a run at tt, against 24 before),
and each static run took 475 to 655 s in the CI run of 39bbeaa, where 80 s had been usual, so that run took
102 minutes. Devices were taken out and put in again in 90 s trials of that run's static deck at tt: the 1/1
device from PG to VSS under SU, the pmos from VDD to PG under PD's complement, a 2/1 device from VDD to NB
under SU and the 2/1 feed device each brought the gmin stepping back on their own, while capacitors, the
devices gated by PD and a 1/4 device from VDD to NB under SU did not. The bias loop's
.dc solution is ill-conditioned, which the design notes already record at slow_cold. The release now uses
capacitors alone, with the first start-up branch unchanged, and PG floats up through its diode in power-down,
where the power-down current stays at 0.37 uA at tt.

## Near-Nyquist sine at slow transistors and 125 C
The sine row was held at tt, slow_cold and fast_hot only, and `make crossings` did not run the sine. At ss,
1.71 V and 125 C with high resistors and capacitors, a corner inside the specification's ranges, the sine
record at exactly full scale on the pins (0.25023 V a side at the source) with the clock's first edge at
5.06 ns read a largest code error of 2 LSB (`signoff sim signoff/quefold.toml sine_phase --corner slow_cold
--at temp=125` on the circuits of 1a660f9). The committed sine deck drives 0.1% under full scale at the pins, and its one clock phase leaves a
window of fitted delay in which the error stays at 1 LSB, so it passed there. The `sine_slow_hot` row holds
the failing case, the slow_cold corner at 125 C, beside the sine row.

The cause is the front end's loss of amplitude at 24.5 MHz, which no fitted delay takes back at the input's
peaks. `benches/front_end_ac.sp` holds the input at t63 and takes each stage's response from the pins,
scaled to its own gain at 1 MHz (`signoff sim signoff/crossings/crossings.toml front_end_ac`, the corner
slow_hot_high_passives being the one above). On the circuits of 569c763:

| corner | preamp 15 output, -3 dB (MHz) | latch driver 11 output, -3 dB (MHz) | amplitude lost at the peaks (LSB) |
|---|---|---|---|
| tt | 126 | 96.5 | 0.87 |
| slow_cold | 112 | 85.1 | 1.09 |
| fast_hot | 142 | 109 | 0.71 |
| ss, 1.71 V, 125 C, high R and C | 101 | 78.0 | 1.32 |

Of the 4.1% lost at the last corner, the preamp outputs took 3.1 points, the folders 0.6 and the fine
amplifiers 0.5. The load resistors there are 20% above their typical value (high corner, and the body's
temperature coefficient at 125 C). Each preamp output carried 6.05 kohm against about 200 fF: a folder
pair's gate, its own drains and overlaps, the resistors' bodies, 23 to 37 fF of the array's drawn wiring and
the 84 fF line to the folders. The drawn array's outputs read 101 to 113 MHz where its schematic read 138 to
141 MHz at the same corner (the same deck with `--schematic`).

The preamps now run 75 uA a side into 4.04 kohm (2.85/34.12), the same 0.3 V drop, so the gain in vd stays
near drop / (4 n UT) and the output pole moves up by 1.5 times. The tails are 30/1, drawn as four fingers
of 7.5 um in an EFFE EFFE row between dummies. The averaging units follow at 1.41/34.12 (8.15 kohm, 2.02
times the load) and the closure at four 1.41/32.81 (3.85 RA). The shorter loads set a 39.41 um pitch, so
the array is 695 um long instead of 996, and the floorplan's wires shrink with it (the longest array output
from 560 to 420 um, 63 fF). The preamps' current rises from 1.70 to 2.55 mA, about 1.6 mW at tt. On the
same deck the fixed array reads:

| corner | preamp 15 output, -3 dB (MHz) | latch driver 11 output, -3 dB (MHz) | amplitude lost at the peaks (LSB) |
|---|---|---|---|
| tt | 222 | 128 | 0.49 |
| slow_cold | 198 | 113 | 0.59 |
| fast_hot | 251 | 144 | 0.42 |
| ss, 1.71 V, 125 C, high R and C | 178 | 104 | 0.74 |

At ss, 1.71 V and 125 C the `sine_phase` deck then reads a largest code error of 1 LSB and an rms code error
of 0.46 LSB, and copies of it with the clock's first edge at 5.00, 5.10 and 5.20 ns read 1 LSB each (rms
0.51, 0.46 and 0.50 LSB), where the circuits of 569c763 read 1, 2 and 1 LSB (rms 0.77, 0.73 and 0.67 LSB)
at the same phases (`signoff sim` of the deck and its copies at slow_cold at 125 C; the copies were not
kept).

In the CI run of 21a871c the converter draws 8.66 mW at tt (7.03 mW in the CI run of 46c9851) and 13.40 mW at
fast_hot. The faster front end took the transistor SNDR to 37.12 and 37.19 dB at tt and slow_cold (36.33 and
36.03 dB before) and the SFDR to 45.59 and 46.52 dB (44.48 and 42.27 dB), and the four
mismatch seeds at slow_cold to 36.34 to 36.95 dB, from 34.71 to 35.92 dB. It costs static margin at fast_hot and matching. The INL at fast_hot rose
from 0.185 to 0.298 LSB, the code 1 and 62 widths after the amplifiers from 0.123 to 0.175 LSB (row at 0.2),
and the array's own INL from 0.274 to 0.410 LSB, while tt and slow_cold moved little. The preamps' offset
sigma in the model deck rose from 1.01 to 1.37 mV at tt, most likely because the smaller loads match worse
and the pairs run at a higher current density, and the worst transition sigma over 20 draws from 0.102 to 0.117 LSB (row at 0.167).

A first drawing with averaging units of 1.41/33.79 (exactly twice the load) failed KLayout's difftap.3 and
licon.2 and Magic's li.3 between neighbouring units, because a unit's outline was 0.33 um shorter than the
pitch and its guard ring came too close to the next one. The units now have the load's length, so they
abut as the loads do.

## Open items
- The front end's delay spread over the 63 transitions is 26 ps rms at tt, 37 ps at slow_cold and
  20 ps at fast_hot, read at the latch drivers' outputs (the model bench's delay deck in the CI run of
  21a871c), against the 20 ps that the plan gave the ring. It is a fixed pattern, which the error model
  carries as each transition's own delay.
- The near-Nyquist goal of 36 dB SNDR holds at every corner (37.12, 37.19 and 36.29 dB at tt, slow_cold and
  fast_hot, the CI run of 21a871c and the record "Transistor SNDR at fast_hot"), and the 44 dB SFDR at tt and
  slow_cold (45.59 and 46.52 dB) but not at fast_hot (42.60 dB).
- At slow_cold and fast_hot every .dc point of `static`, `array` and the drawn blocks' `transfer` chains still
  needs gmin stepping and many Newton iterations (at fast_hot on 9aadfe5 too, a scratch run of `static`),
  while the same sweep with NB held by a fixed source converges in a few. The bias loop is the cause. A
  larger `itl2` did not remove the stepping (scratch runs of the model's chain deck at slow_cold with 200
  and 1000), nor did a 1 Tohm `rshunt` on every node over the first 69 points of a scratch `static` run at
  fast_hot, which was stopped there. CI on 21a871c took 92 minutes against the 30 that it aims at.
- The folder output's bandwidth with the converter's load misses the architecture's 500 MHz budget (the
  section on the folder drawn), and `signoff/pending` lists it.
- The model's worst of 200 draws reads 35.99 dB at slow_cold, and 35.63 dB with every sigma one standard
  error higher (the CI run of 21a871c), so the row holds with the sigmas' uncertainty as margin. The
  model's draws spread less than the transistors' (the section above).
- The amplifier row follows the ring's folded column order, so the fine latches' outputs reach the encoder
  in that order, which the top cell will have to wire.
