# Model against the transistor SNDR record

Written by `make model-sndr CORNER=tt` (quefold/model_sndr.py) on 2026-12-22, work tree at c679b23-dirty, from the model bench in build/model_sndr/tt/spec/model/tt and the sndr bench in build/model_sndr/tt/spec/sndr/tt. The model converts its own coherent record of 127 cycles in 256 clocks at -0.03 dBFS, as the sndr bench does, with its nominal parameters and its crossing delays (no mismatch and no noise, as in the sndr bench). Both error maps are the mean code error against the ideal quantizer of the input less one delay fitted to each side's own codes, by eighth of full scale (band 0 the lowest) and by the input's direction.

| figure | model | transistors | model less transistors |
|---|---|---|---|
| sndr_db | 36.27 | 36.14 | +0.13 |
| sfdr_db | 46.85 | 44.06 | +2.79 |
| hd3_dbc | -46.85 | -44.06 | -2.79 |

## Mean code error by band (LSB)

| band | rising, model | rising, transistors | falling, model | falling, transistors |
|---|---|---|---|---|
| 0 | +0.241 | +0.138 | +0.500 | +0.483 |
| 1 | +0.308 | +0.071 | +0.077 | +0.286 |
| 2 | +0.000 | -0.091 | +0.000 | -0.091 |
| 3 | +0.182 | -0.100 | +0.000 | +0.000 |
| 4 | +0.000 | +0.000 | -0.182 | +0.100 |
| 5 | +0.000 | +0.091 | +0.000 | +0.091 |
| 6 | -0.077 | -0.286 | -0.308 | -0.071 |
| 7 | -0.500 | -0.483 | -0.241 | -0.138 |
