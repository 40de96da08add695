# Design notes

Each failure met while the first cut was built, with its cause and the fix taken.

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

## Open items
- At fast_hot the near-Nyquist sine has an rms code error of 0.63 LSB, against 0.35 at tt and slow_cold,
  while its static transitions lie within 0.20 LSB. Before the wire loads were added it read 2 LSB at
  worst (rms 0.80). The fine bits taken straight from the folder nodes (0, 4, 8) and the midpoints between
  them (2, 6) were then wrong up to 1 LSB of input away from their crossings, about 200 ps at the sine's
  slope. The cause is not found yet. The latch kickback is largest at fast_hot (about 0.55 V common mode on
  a 2 kohm source) and is the first suspect.
- The ring spread across nodes is about 18 ps at tt and 24 ps at slow_cold on the folder bench, against a
  budget of 20 ps. A unit of about 430 ohm would meet it at about 15% less gain.
- The fine latch offset sigma was 3.97 mV at 1.41 V input common mode over 20 draws, at the 4 mV budget.
- Resistor mismatch is not drawn per instance by res_high_po in these ngspice runs: the ladder taps moved
  by about 1 uV over 20 draws. The mismatch rows therefore carry transistor mismatch only. A hand estimate
  adds about 0.35 mV of crossing sigma for the preamp loads after averaging.
