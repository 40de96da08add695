# Corner crossings

Written by `make crossings` (quefold/record.py) on 2026-12-22, work tree at 9279990-dirty. A commit name that ends in -dirty means that the tree held uncommitted changes.

## Worst case of each row

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|DNL\|, .dc zero-crossings of the interpolated fine signals, endpoint fit, extracted array | at most 0.5 | 0.2082 | LSB | slow_cold | 0.17111 | 0.2082 | met on the schematic |
| largest \|INL\|, same sweep, endpoint fit, extracted array | at most 0.75 | 0.32722 | LSB | fast_hot_low_supply | 0.21798 | 0.32722 | met on the schematic |
| \|width of code 1 - mean code width\|, no mismatch, extracted array | at most 0.2 | 0.19288 | LSB | fast_hot_low_supply | 0.11865 | 0.19288 | met on the schematic |
| \|width of code 62 - mean code width\|, no mismatch, extracted array | at most 0.2 | 0.19288 | LSB | fast_hot_low_supply | 0.11865 | 0.19288 | met on the schematic |
| self-biased reference: time from VDD at 90% of its ramp (1 us, and 1 ms from discharged nodes) until the bias current is within 2% of a final value that lies in the designed band | at most 10 | 1.2225 | us | slow_cold | 0.7475 | 1.2225 | met on the schematic |
| fine comparator systematic offset without mismatch, to the ramp's 0.1 mV step | at most 0.5 | 0.1 | mV | slow_cold | 0.1 | 0.1 | met on the schematic |

## Each corner

| row | unit | slow_cold | fast_hot_low_supply | slow_cold_low_passives | fast_hot_high_passives | slow_hot_high_passives | fast_cold_low_passives |
|---|---|---|---|---|---|---|---|
| dnl | LSB | 0.208202 | 0.192879 | 0.185216 | 0.171106 | 0.182975 | 0.182778 |
| inl | LSB | 0.267618 | 0.327217 | 0.217983 | 0.291262 | 0.312082 | 0.22416 |
| first_code_width | LSB | 0.12266 | 0.192879 | 0.126584 | 0.171106 | 0.182975 | 0.118649 |
| last_code_width | LSB | 0.12266 | 0.192879 | 0.126584 | 0.171106 | 0.182975 | 0.118649 |
| bias_startup | us | 1.2225 | 0.8325 | 1.1275 | 0.7475 | 1.0325 | 0.9775 |
| comparator_offset_nominal | mV | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
