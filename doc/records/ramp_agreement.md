# Ramp against the .dc transitions

`make ramp-agreement CORNER=name` runs `static` and `ramp` at one corner and compares the ramp's output codes
with the codes that the same corner's .dc transitions predict (quefold/agreement.py). The ramp's input is
quantized at the 63 measured transitions and delayed by one fitted time, chosen so that the in-range codes
average to the predicted ones. A shift common to every transition therefore goes into the delay, and what
remains shows how the transient places each transition against its .dc place. The rising and falling shifts
are the mean distance, in LSB, of the transitions made by rising and falling fine crossings from their .dc
places, counted from the samples that reach each code.

## Converter without a fine preamplifier

The runs were made on 2026-12-22 in an export of commit b804bbc (`git archive`) to which the uncommitted
`ramp-agreement` target and quefold/agreement.py had been added, so the work tree was uncommitted. Every cell
of the chain was as committed in b804bbc.

```
make ramp-agreement CORNER=tt AGREEMENT=/work/main/build/comparator/before/tt
make ramp-agreement CORNER=fast_hot AGREEMENT=/work/main/build/comparator/before/fast_hot
```

| figure | tt | fast_hot |
|---|---|---|
| ramp, largest code error against the ideal quantizer (LSB) | 1 | 1 |
| ramp, rms code error against the ideal quantizer (LSB) | 0.310 | 0.662 |
| largest difference from the .dc prediction (LSB) | 1 | 1 |
| rms difference from the .dc prediction (LSB) | 0.234 | 0.641 |
| samples that differ, of those in range | 4 of 73 | 30 of 73 |
| fitted delay (ns) | 25.83 | 24.58 |
| rising crossings, shift from .dc (LSB) | 0 | +0.33 |
| falling crossings, shift from .dc (LSB) | 0 | -0.34 |

At tt the ramp agrees with its own .dc transitions. At fast_hot the transitions of rising fine crossings sit
about a third of an LSB above their .dc places and those of falling crossings about as far below. On a rising
ramp a crossing delay would move both kinds the same way. A split of opposite signs is what a decided latch
gives when it pulls its own inputs against its decision and the ring carries that pull to a neighbour still
resolving.

## Converter with the fine amplifier

The runs were made on 2026-12-22 in the work tree at commit 9cd502b with uncommitted
changes: the fine amplifier (cells/fine_amp.spice) in front of each fine latch, and the preamp array being
drawn at the same time (its schematic as it stood, with its estimated wire loads removed).

```
make ramp-agreement CORNER=tt AGREEMENT=build/me/agree_tt
make ramp-agreement CORNER=fast_hot AGREEMENT=build/me/agree_fast_hot
```

| figure | tt | fast_hot |
|---|---|---|
| ramp, largest code error against the ideal quantizer (LSB) | 1 | 1 |
| ramp, rms code error against the ideal quantizer (LSB) | 0.351 | 0.287 |
| largest difference from the .dc prediction (LSB) | 0 | 0 |
| rms difference from the .dc prediction (LSB) | 0 | 0 |
| samples that differ, of those in range | 0 of 73 | 0 of 73 |
| fitted delay (ns) | 26.54 | 26.35 |
| rising crossings, shift from .dc (LSB) | 0 | 0 |
| falling crossings, shift from .dc (LSB) | 0 | 0 |

Both corners now give exactly the codes that their .dc transitions predict, so the ramp's remaining error
against the ideal quantizer is the static error of the transitions.
