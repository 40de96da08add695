# Near-Nyquist exploration on transistors

Assembled on 2026-12-22 from the runs made while the near-Nyquist fix was sized, on the cells of commit
7dfb15f and the changes named in each row. The decks were variants of `benches/sndr.sp` (the same source,
50 ohm, KLU, 200 ps step limit and 127 cycles in 256 clocks at -0.03 dBFS, 5325 ns long) written into
build/exp and not kept. Each included the header and leaf netlists that `signoff sim ... model` had written
for that corner at 7dfb15f, with the extracted preamp array, and saved the latch outputs in place of the
encoder. The codes were decoded from the fine bits by the crossing table with the coarse bits choosing the
fold, and the spectrum and error map taken as `quefold.post sndr` takes them. On the unchanged netlist at tt
this decode read SNDR 35.234 dB and SFDR 41.221 dB, the figures that the sndr bench with the encoder read on
the same cells (35.2338 and 41.2206). Power is VDD times the mean supply and ladder current after 100 ns.

The wires between blocks are those of the floorplan in the design notes: "matched" is 84 fF on each of the
34 array outputs, 30 fF on each folder output to the ring, 40, 70 and 100 fF on the coarse taps and 45 fF on
each input line (the first estimate; the committed one has 23 fF on the folder outputs and 57, 69 and 104 fF
on the coarse taps). "Spread folders" places each folder pair over its preamp: 5 fF on the array outputs
and 150 fF on each folder output.

| variant | corner | SNDR (dB) | SFDR (dB) | HD3 (dBc) | top band, rising (LSB) | power (mW) |
|---|---|---|---|---|---|---|
| 7dfb15f, no wires between blocks | tt | 35.23 | 41.22 | -41.22 | -0.34 | |
| matched wires | tt | 34.40 | 39.17 | -39.17 | -0.76 | 6.096 |
| matched, 10 pF on each even tap (ideal capacitor) | tt | 34.74 | 40.02 | -40.02 | -0.66 | 6.096 |
| matched, ladder units halved (266 uA) | tt | 35.32 | 41.50 | -41.50 | -0.48 | 6.332 |
| matched, taps from ideal sources | tt | 34.73 | 39.79 | -39.79 | -0.76 | 5.856 |
| spread folders | tt | 33.24 | 36.48 | -36.48 | -0.55 | 6.095 |
| spread folders | slow_cold | 32.40 | 35.29 | -35.29 | -0.62 | 4.334 |
| spread folders, ladder units halved | tt | 34.18 | 37.69 | -37.69 | -0.43 | 6.332 |
| spread folders, 10 pF on each even tap | tt | 34.76 | 38.73 | -38.73 | -0.50 | 6.095 |
| committed wires, folder pairs 8/0.5 | tt | 34.71 | 39.33 | -39.33 | -0.67 | 6.093 |
| same, 10 pF on each even tap | tt | 35.19 | 40.73 | -40.73 | -0.66 | 6.093 |
| same | slow_cold | 34.45 | 38.62 | -38.62 | -0.76 | 4.332 |
| same | fast_hot | 34.82 | 39.34 | -39.34 | -0.69 | 9.302 |
| same, ladder units halved | tt | 35.30 | 40.35 | -40.35 | -0.48 | 6.329 |
| same, ladder units halved | slow_cold | 34.51 | 39.15 | -39.15 | -0.59 | 4.535 |
| folder 8/0.5, taps 10 pF, latch pair 8/0.5 | slow_cold | 35.23 | 41.00 | -41.00 | -0.66 | 4.269 |
| folder 8/0.5, taps 10 pF, amplifier loads 15.3 kohm | slow_cold | 34.91 | 42.31 | -42.31 | -0.59 | 4.336 |
| folder 8/0.5, taps 10 pF, latch pair 8/0.5, amplifier loads 15.3 kohm | tt | 35.94 | 43.60 | -43.60 | -0.50 | 6.029 |
| same | slow_cold | 35.67 | 42.84 | -42.84 | -0.53 | 4.272 |
| same | fast_hot | 35.79 | 42.24 | -42.24 | -0.59 | 9.232 |
| same, latch pair 6/0.5 | slow_cold | 35.53 | 42.50 | -42.50 | -0.62 | 4.240 |

The "top band, rising" column is the mean code error of the samples that rise through the top eighth of the
range, against one delay fitted to the whole record (rms). The last rows with latch pair 8/0.5 and amplifier
loads of 15.3 kohm use ideal 10 pF tap capacitors, where the committed ladder has six 30/30 mim capacitors
(about 10.8 pF) a tap, and the coarse input delay at 10 kohm, which these decodes do not need.

The fix that these runs led to is on commit 9e2651a, and c679b23 adds the fine amplifier tails at 18 uA. On
c679b23 the sndr bench itself, with the encoder, reads 36.14 dB of SNDR and 44.06 dB of SFDR at tt and 35.79
and 43.38 dB at slow_cold (the records "Model against the transistor SNDR record", `make model-sndr` at tt
and at slow_cold).
