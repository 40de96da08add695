# Model against the transistor SNDR record

Written by `make model-sndr CORNER=slow_cold` (quefold/model_sndr.py) on 2026-12-23, work tree at 5705691-dirty, from the model bench in build/model_sndr/slow_cold/spec/model/slow_cold and the sndr bench in build/model_sndr/slow_cold/spec/sndr/slow_cold. The model converts its own coherent record of 127 cycles in 256 clocks at -0.03 dBFS, as the sndr bench does, with its nominal parameters and its crossing delays (no mismatch and no noise, as in the sndr bench). Both error maps are the mean code error against the ideal quantizer of the input less one delay fitted to each side's own codes, by eighth of full scale (band 0 the lowest) and by the input's direction.

| figure | model | transistors | model less transistors |
|---|---|---|---|
| sndr_db | 36.26 | 36.01 | +0.25 |
| sfdr_db | 42.37 | 42.39 | -0.02 |
| hd3_dbc | -42.37 | -42.39 | +0.02 |

## Mean code error by band (LSB)

| band | rising, model | rising, transistors | falling, model | falling, transistors |
|---|---|---|---|---|
| 0 | +0.241 | +0.207 | +0.655 | +0.690 |
| 1 | +0.071 | +0.143 | +0.308 | +0.231 |
| 2 | +0.000 | -0.182 | +0.000 | +0.000 |
| 3 | +0.000 | -0.100 | -0.100 | -0.100 |
| 4 | +0.100 | +0.100 | +0.000 | +0.100 |
| 5 | +0.000 | +0.000 | +0.000 | +0.182 |
| 6 | -0.308 | -0.308 | -0.071 | -0.071 |
| 7 | -0.655 | -0.690 | -0.241 | -0.207 |
