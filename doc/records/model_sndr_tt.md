# Model against the transistor SNDR record

Written by `make model-sndr CORNER=tt` (quefold/model_sndr.py) on 2026-12-23, work tree at 5705691-dirty, from the model bench in build/model_sndr/tt/spec/model/tt and the sndr bench in build/model_sndr/tt/spec/sndr/tt. The model converts its own coherent record of 127 cycles in 256 clocks at -0.03 dBFS, as the sndr bench does, with its nominal parameters and its crossing delays (no mismatch and no noise, as in the sndr bench). Both error maps are the mean code error against the ideal quantizer of the input less one delay fitted to each side's own codes, by eighth of full scale (band 0 the lowest) and by the input's direction.

| figure | model | transistors | model less transistors |
|---|---|---|---|
| sndr_db | 37.03 | 36.54 | +0.49 |
| sfdr_db | 47.11 | 44.72 | +2.39 |
| hd3_dbc | -47.11 | -44.72 | -2.39 |

## Mean code error by band (LSB)

| band | rising, model | rising, transistors | falling, model | falling, transistors |
|---|---|---|---|---|
| 0 | +0.300 | +0.276 | +0.621 | +0.483 |
| 1 | +0.077 | +0.154 | +0.308 | +0.143 |
| 2 | -0.091 | +0.000 | +0.273 | -0.091 |
| 3 | -0.100 | +0.000 | +0.000 | -0.100 |
| 4 | +0.000 | +0.100 | +0.100 | -0.100 |
| 5 | -0.273 | +0.091 | +0.000 | +0.000 |
| 6 | -0.308 | -0.143 | -0.077 | -0.154 |
| 7 | -0.621 | -0.517 | -0.300 | -0.276 |
