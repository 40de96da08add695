# Fine comparator offset without trim: attempts

Each attempt below was simulated on the work tree before commit 3db9824, which holds the fourth, on
2026-12-23. The comparator offsets come from `signoff sim signoff/quefold.toml latch_offset --corner
slow_cold --samples N` (comparator 8 of the array on the cyclic pattern, through 2 kohm), the near-Nyquist
figures from `signoff sim signoff/quefold.toml sine|sndr --corner C --samples 0`. The small-signal figures
of the slice (gain at 1 MHz, -3 dB frequency, gain at 24.8 MHz against 1 MHz, and the delay there) come
from a scratch .ac deck at tt that drives the 16 first stages with the same cyclic pattern through 1 kohm
and loads the second stages with latches in reset; that deck was not kept. The split of one comparator's
offset into first stage, second stage and latch comes from a .dc of the same sample's `latch_offset` deck
(zero crossings at the averaging node and at the second stage's output), the latch's share being the
transient figure less the second stage's crossing.

The design before the change (7bf5944) is one fine_amp (16/0.5, 18 uA, 15.3 kohm) straight into the
latch. Its slice reads a gain of 2.93, 489 MHz, 0.9987 at 24.8 MHz and 0.45 ns, and its `sine` at tt
36.60 dB with 0.50 LSB rms code error (delay 26.97 ns, 5.97 mW).

| attempt | change | slice at tt | sine at tt | sndr (SNDR / SFDR, dB) | offset at slow_cold |
|---|---|---|---|---|---|
| 1 | second fine_amp (16/0.5, 18 uA) behind 3.8 kohm averaging units (0.69/6.9) | 7.33, 163 MHz, 0.989, 1.36 ns | 34.0 dB, 0.60 LSB rms, 6.51 mW | tt 34.89 / 39.02, slow_cold 33.98 / 36.60 | 7 samples 0.7 to 2.3 mV (three of ten timed out at 3 minutes) |
| 2 | second stage a latch driver with the latch's 8/0.5 pair, 18 uA; coarse delay 18.7 kohm | 6.63, 251 MHz, 0.9955, 0.94 ns | 37.79 dB, 0.49 LSB rms, 6.51 mW | tt 36.50 / 43.66 | 6 samples, sigma 2.2 mV |
| 3 | first stage at 36 uA, latch driver at 9 uA | 6.60, 276 MHz, 0.9965, 0.89 ns | 37.58 dB, 0.47 LSB rms, 6.77 mW | tt 36.31 / 42.93 | 8 samples, sigma 1.49 mV |
| 4 | latch driver back at 18 uA; averaging units 1.7 kohm, 2.85/13.7 | 10.1, 267 MHz, 0.9961, 0.87 ns | | not run | 8 samples, sigma 1.34 mV |
| 5 | first stage pair 12/0.66 in place of 16/0.5 (commit 3821314) | 9.23, 276 MHz, 0.9964, 0.85 ns | | tt 36.54 / 44.72, slow_cold 36.01 / 42.39, fast_hot 36.28 / 43.30 | 8 samples, sigma 1.38 mV; 16 comparators of the model's deck, 1.46 mV |

Attempt 1 cut the first stage's bandwidth to 181 MHz, because the second stage's 16/0.5 gates load the
averaging node with about 36 fF more than a latch did. The near-Nyquist peak codes then read one code
towards mid-scale, and the SNDR fell below the 35 dB row at both corners. Attempt 2 gave the bandwidth
back, but at slow_cold the first stage's gain on the cyclic pattern was only 2.12 and the whole chain's
5.1 to 5.4, so the second stage's and the latch's offsets passed through nearly whole. In attempt 3 the
first stage reached a gain of 4.0 at slow_cold, while the latch driver at 9 uA gave only 1.33. The split
of its eight samples (first stage after averaging, second stage, latch, in mV at the ring) reads:

| sample | first stage | second stage | latch | total |
|---|---|---|---|---|
| 1 | 0.48 | 0.28 | -1.06 | -0.3 |
| 2 | 0.83 | 0.64 | -0.17 | 1.3 |
| 3 | 0.33 | 0.28 | -0.11 | 0.5 |
| 4 | -0.28 | 0.24 | 0.54 | 0.5 |
| 5 | 1.80 | 0.26 | 0.85 | 2.9 |
| 6 | 0.14 | 0.02 | -0.26 | -0.1 |
| 7 | -0.74 | 0.56 | 0.08 | -0.1 |
| 8 | 0.15 | 1.90 | 1.65 | 3.7 |

Every second-stage share is positive (mean 0.53 mV), while the nominal run's is zero; its cause was not
found. A share common to every comparator moves every transition alike and costs no SNDR. Attempt 4
doubles the latch driver's gain back and makes the averaging stronger, with wide units because the
signal's own current (about 28 uA at slow_cold) runs through each unit and turns its mismatch into offset.

Attempt 4 took the folder output's bandwidth with the converter's load to 206.6 MHz at slow_cold (`signoff
sim signoff/folder.toml folder_bw`), under its row of 208 MHz: the first stage at 36 uA has a gain of about
4, which multiplies the 16/0.5 pair's gate-drain overlap onto the ring. The 12/0.66 pair of attempt 5 has the
same gate area and three quarters of the overlap, and reads 213.9 MHz there. Its ring delay spread with the
amplifier array as load reads 54.3, 60.4 and 49.0 ps at tt, slow_cold and fast_hot (`signoff sim
signoff/interp_ring.toml ring_delay`), against the rows' 59.3, 65.0 and 54.4 ps. The first stage's gain
fell by 9% with the smaller W/L. The transistor draws of attempt 5 are in the record "Transistor SNDR over
mismatch at slow_cold". Power reads 7.03 mW at tt on the sndr record, against 5.97 mW before the change.
