# Corrected interpolation ring against the plain one

The plain ring is 32 equal 2.85/3.21 units (2 kohm a four-unit step), with the folders and the ring from their
schematics. Its figures come from the CI run of 40eb309 on 2026-12-22 (`signoff run`, fresh clone, empty
HOME), except the delay spread, which is `signoff sim signoff/interp_ring.toml ring_delay --schematic` at the
three corners with the plain ring's schematic (40eb309's `cells/interp_ring.spice`) on 2026-12-23. The
corrected ring has units of 5.73/6.22 beside each folder output and 5.73/4.72 between (1.25 to 1, 1.5 kohm a
step), drawn in folded rows, with the folders drawn too. Its figures come from the CI run of 8a96c6b on
2026-12-23 (`signoff run`, fresh clone, empty HOME), except the transistor record at fast_hot, which is
`signoff sim signoff/quefold.toml sndr --corner fast_hot` on the cells of 8a96c6b, since CI holds that row at
tt and slow_cold only. No run has mismatch or noise except the model's draws.

| figure | ring | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| DNL, largest (LSB) | plain | 0.107 | 0.162 | 0.175 |
| | corrected | 0.054 | 0.059 | 0.082 |
| INL, largest (LSB) | plain | 0.165 | 0.246 | 0.284 |
| | corrected | 0.148 | 0.213 | 0.185 |
| code 1 and code 62 width error (LSB) | plain | 0.105 | 0.084 | 0.175 |
| | corrected | 0.015 | 0.031 | 0.048 |
| slope at the fine crossings (V/V) | plain | 1.07 to 1.29 | 0.89 to 1.19 | 1.21 to 1.50 |
| | corrected | 0.89 to 1.07 | 0.75 to 0.98 | 1.02 to 1.25 |
| delay spread, `ring_delay` (ps) | plain, schematic | 59.3 | 65.0 | 54.4 |
| | corrected, drawn | 55.2 | 61.2 | 50.2 |
| model SNDR, 24.93 MHz (dB) | plain | 35.8 | 35.4 | 35.6 |
| | corrected | 36.2 | 35.6 | 36.4 |
| model SFDR (dB) | plain | 45.3 | 43.9 | 43.7 |
| | corrected | 49.5 | 47.0 | 48.4 |
| model SNDR, worst of 200 draws (dB) | plain | 35.3 | 34.8 | 35.2 |
| | corrected | 35.1 | 34.5 | 35.2 |
| transistor SNDR, 24.80 MHz, 256 clocks (dB) | plain | 36.14 | 35.79 | 36.16 |
| | corrected | 36.47 | 35.75 | 36.28 |
| transistor SFDR (dB) | plain | 44.06 | 43.38 | 43.31 |
| | corrected | 46.10 | 43.79 | 45.06 |

The corrected ring takes the quarter-point pattern out of the DNL and the end code widths at every corner.
At the crossings between the corners (the record "Corner crossings", `make crossings` on 11c6154, whose cells
are those of 8a96c6b) its worst DNL is 0.086 LSB, its worst INL 0.217 LSB and its worst end width 0.055 LSB.
The lower step resistance costs about 16% of the slope at the flattest crossing at slow_cold, and the model's
worst draw there falls from 34.8 to 34.5 dB. The transistor SNDR at slow_cold reads 35.75 dB against 35.79
dB, 0.04 dB lower, with the drawn folders' and ring's capacitance in the corrected figure and not in the
plain one. No further attempt was made to take that back.

Two runs were made before the one above and are not the figures of this record. The first CI run with the
drawn blocks (on 11c6154) timed out the folder's and the ring's .dc chains at slow_cold and was stopped, and
the next (on b7564a3) timed out the model bench at slow_cold; the design notes give the cause. A first
`signoff sim` of the fast_hot transistor record, made while that CI run loaded the machine, timed out at 38
minutes and was made again.
