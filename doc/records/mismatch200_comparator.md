# Comparator mismatch, 200 draws at tt

Written by `make mismatch200-comparator` (quefold/record.py) on 2026-12-22, work tree at e0c771f. A commit name that ends in -dirty means that the tree held uncommitted changes.

## Worst case of each row

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fine comparator (amplifier and latch) input-referred offset, sigma over 20 fixed-seed draws, driven through 2 kohm at the ring's common mode | at most 2.5 | 2.0234 | mV | tt, sigma of 200 samples | 2.0234 | 2.0234 | met on the schematic |
| fine comparator systematic offset without mismatch, to the ramp's 0.2 mV step | at most 0.5 | 0.1 | mV | tt | 0.1 | 0.1 | met on the schematic |

## Each corner

| row | unit | tt, sigma of 200 samples | tt |
|---|---|---|---|
| comparator_offset_sigma | mV | 2.02336080438552 |  |
| comparator_offset_nominal | mV |  | 0.1 |
