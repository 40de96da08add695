# SNDR cost of mismatch at slow_cold

Runs of 2026-12-23 at slow_cold (ss, 1.71 V, -40 C, res and cap high) on the cells of 5705691, which dd0aca8
leaves unchanged, and the diagnosis code of dd0aca8. Seeds 1, 4 and 7 were diagnosed: seed 1 is the lowest of
the eight-seed record, seed 7 the highest (above the run without mismatch) and seed 4 the one that missed 34 dB
before the two-stage comparator. Every run was made by hand and ended by itself. No noise, as in the sndr bench.

## Method

Every deck places `quefold` exactly as the sndr bench does, so that a seed draws the same numbers in each of
them: a run of `levels.sp` at seed N reads the ring nodes at mid-scale within 0.01 mV (the printing
resolution) of the sndr run's initial solution at seed N, while the seeds differ by millivolts.
`benches/diagnosis/assemble.py` writes a run folder from the header and leaf cells of
`signoff sim signoff/quefold.toml sndr --corner slow_cold --samples 0 --out build/diag/gen`, with the seed
set as signoff sets a sample's. `--quiet CELL ...` appends `mult=1e4` to the kit devices of those cells, which
the kit's models use only in the mismatch terms, so their draws shrink by 100 while every instance still
draws its numbers and the other blocks keep theirs.

| deck | what it gives |
|---|---|
| `benches/sndr.sp`, `benches/sndr_slow.sp` | the 256-clock records at 24.80 MHz (127 cycles) and 2.54 MHz (13 cycles) |
| `benches/diagnosis/levels.sp` | a .dc sweep of the whole netlist, latches in reset, transitions at the ring and after both amplifier stages |
| `benches/model/delay.sp` | the model bench's crossing delays, and the fine signals at the input's peaks |

The block groups that were quietened:

| group | cells |
|---|---|
| front end | ladder, preamp_array, folder, interp_ring |
| comparators | fine_amp, latch_driver, fine_amp_array (with its averaging units), latch |
| the rest | bias, latch4, latch_array (clock driver and coarse input RC) |

A run named "front end" keeps the front end's draws and quietens the comparators and the rest; "comparators"
keeps the comparators' draws; "no latch" quietens the fine latches alone. The levels and delay runs of the
comparators group also quieten the latch, whose draw a .dc sweep cannot see.

    python3 benches/diagnosis/assemble.py benches/sndr.sp build/diag/runs/nolatch_s1 1 --quiet latch
    benches/diagnosis/start.sh build/diag/runs/nolatch_s1
    SIGNOFF_VDD=1.71 python3 -m quefold.post sndr build/diag/runs/nolatch_s1
    python3 -m quefold.diagnosis build/diag/runs/levels_s0 build/diag/runs/levels_s1 ... levels_s8
    SIGNOFF_VDD=1.71 python3 -m quefold.model_levels MODEL build/diag/seeds/s0 build/diag/seeds/s1 ...

MODEL is the model bench's run of `make model-sndr CORNER=slow_cold` of the same day, and each folder under
`build/diag/seeds` gathers one draw's levels, delay, sndr and sndr_slow runs. The eight seeds on the slow
record come from `signoff sim signoff/records/slow_record.toml sndr_slow --corner slow_cold --samples 8`.

## Each block's share

SNDR (dB) and the error power that mismatch adds to the run without mismatch, in 1e-4 of the signal. Without
mismatch the records read 36.01 dB (24.80 MHz) and 37.21 dB (2.54 MHz).

| run | 24.80 MHz, seeds 1, 4, 7 | added | 2.54 MHz, seeds 1, 4, 7 | added |
|---|---|---|---|---|
| every block drawn | 34.52, 35.00, 36.61 | 1.02, 0.66, -0.32 | 36.87, 36.55, 36.33 | 0.16, 0.31, 0.43 |
| no latch | 34.67, 35.24, 36.60 | 0.91, 0.49, -0.32 | 36.85, 36.44, 36.42 | 0.17, 0.37, 0.38 |
| front end alone | 35.90, 35.15, 36.31 | 0.06, 0.55, -0.17 | 37.07, 36.89, 36.68 | 0.06, 0.15, 0.25 |
| comparators alone | 34.87, 35.29, 36.06 | 0.75, 0.45, -0.03 | 36.69, 36.84, 36.45 | 0.24, 0.17, 0.36 |

On the slow record the shares add up roughly and stay positive. Near Nyquist they do not add, and they take
either sign: seed 7 reads better with mismatch than without. The latches' own draws cost little (0.11 and
0.17 of 1e-4 at seeds 1 and 4 near Nyquist, nothing on the slow record). The comparators carry most of seed
1's cost, the front end and the comparators share seed 4's.

## Where the transitions move

The .dc transitions of seeds 1 to 8 against the run without mismatch, rms in LSB, at the ends (t1, t2, t62,
t63) and in the middle (t5 .. t59). "Stages" is the shift after the amplifiers less the shift at the ring.

| where | ends | middle |
|---|---|---|
| ring | 0.100 | 0.077 |
| after the amplifiers | 0.173 | 0.110 |
| stages | 0.107 | 0.092 |

Seeds 1, 4 and 7 alone with the front end drawn read 0.091 and 0.074 after the amplifiers, and with the
comparators drawn 0.115 and 0.089. The model's 200 draws at the same corner (preamps, folder pairs, ladder and
comparators from the pooled sigmas) move the same transitions by 0.133 LSB at the ends and 0.131 in the
middle, comparators' offsets included. At tt the 200 draws of `make mismatch200` on dd0aca8 read 0.106 to
0.125 LSB at the four end transitions after the amplifiers and 0.107 LSB rms in the middle, so the wider ends
belong to slow_cold or to the eight seeds' chance (32 end values hold an rms to about a quarter).

## The model fed with each draw

`quefold.model_levels` converts each record's own input at the latches' decision instants with the draw's own
transitions after the amplifiers and either the nominal crossing delays or the draw's own, and compares with
the transistors' codes of the no-latch runs. One time offset (430 ps), fitted to the run without mismatch,
leaves 3 of its 256 near-Nyquist codes different.

| seed | transistors | model, nominal delays | model, own delays | slow: transistors | slow: model |
|---|---|---|---|---|---|
| none | 36.01 | 36.12 (3 codes differ) | | 37.21 | 37.39 |
| 1 | 34.67 | 35.91 (20) | 35.05 (9) | 36.85 | 37.11 |
| 4 | 35.24 | 35.69 (16) | 36.12 (19) | 36.44 | 36.93 |
| 7 | 36.60 | 36.44 (17) | 36.72 (4) | 36.42 | 36.61 |

Near Nyquist the model misses seed 1 by 1.2 dB with the nominal delays and seed 4 by 0.9 dB with its own, so
the 0.3 dB that the model should hold for a diagnosed seed is not met. The draws' own delays change by
40, 64 and 37 ps rms, but mostly at t1 and t63 (hundreds of picoseconds, rising and falling in opposite
directions); in t5 .. t59 they change by 10 to 15 ps. On the slow record the model reads 0.2 to 0.5 dB
high at every seed and without mismatch alike.

Most of the codes that differ near Nyquist are peak codes: at seed 1 the transistors hold code 1 at the
bottom peaks where the model reads 0, at seed 4 they never reach 63 where the model does. The delay runs show
why. At the input's peaks the fine signal of t63 or t1 gets past its crossing by only a fraction of what
its .dc sweep gives there, and the model's record passes the same transitions by much more:

| seed | t1: past the crossing at the peaks, .dc / transient (mV) | t63: .dc / transient (mV) | model's record past t1, t63 (LSB) |
|---|---|---|---|
| none | 106 / 18 | 106 / 23 | 0.78, 0.78 |
| 1 | 100 / 13 | 118 / 21 | 0.64, 0.82 |
| 4 | 113 / 33 | 72 / -7 | 0.91, 0.39 |
| 7 | 104 / 32 | 110 / 35 | 0.97, 0.98 |

The .dc sweep gains about 87 mV a LSB there, so the transistors pass t1 and t63 by 0.15 to 0.4 LSB at the
peaks, and not at all at seed 4's t63, where the model still has 0.39 LSB.

## The draws on both records

| record | transistors, seeds 1 to 8 | mean, spread | model, 200 draws without noise | Welch p, F p |
|---|---|---|---|---|
| 24.80 MHz | 34.52, 35.87, 35.38, 35.00, 35.49, 35.97, 36.61, 35.78 | 35.58, 0.64 | 35.88, 0.26 | 0.22, 3e-6 |
| 2.54 MHz | 36.87, 36.43, 36.73, 36.55, 36.32, 36.89, 36.33, 36.71 | 36.60, 0.23 | 36.87, 0.23 | 0.014, 0.87 |

`make sndr-draws` on 2eed37e (the record "Transistor SNDR over mismatch at slow_cold") repeats both rows to
the digit. The model draws with `python3 -m quefold.draws MODEL CYCLES SEEDS`.

## Result

On the slow record the model's draws spread as the transistors' do, and their mean sits 0.26 dB high, as the
model's run without mismatch does. Near Nyquist the transistors spread 2.5 times as much, because the input
passes t1 and t63 at its peaks by only 0.15 to 0.4 LSB after the front end's loss, so the draw of those two
transitions decides whether whole groups of peak samples read the end codes. Their draws are also larger than
the middle's (0.17 against 0.11 LSB rms after the amplifiers). The model takes each transition's loss at the
peaks from two crossing delays, which passes t1 and t63 by about 0.8 LSB, and draws every transition alike,
so its draws hardly move the end codes. In scratch runs of the draws that were not kept, 0.2 LSB more sigma
at the four end transitions moved the near-Nyquist spread only from 0.25 to 0.29 dB, and t1 and t63 passed
only beyond a loss of 0.96 LSB at the peaks together with 0.157 LSB more end sigma raised it to 0.41 dB, but
the slow record's to 0.32 dB. Neither term reproduces the transistors on both records.
