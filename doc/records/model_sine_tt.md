# Model against the near-Nyquist sine

Written by `make model-sine CORNER=tt` (quefold/model_sine.py) on 2026-12-22, work tree at 88ff492, from the model bench in build/model_sine/tt/spec/model/tt and the sine bench in build/model_sine/tt/spec/sine/tt. The model takes the same 100 sampling instants, less the delay fitted to the transistors' codes and plus its own front-end delay fitted to the same codes (model_reference_ns), with its nominal parameters and its crossing delays (no mismatch and no noise, as in the sine bench).

| figure | value |
|---|---|
| samples | 100 |
| delay_ns | 26.77 |
| model_reference_ns | 1.55 |
| transistor_max_code_err_lsb | 1 |
| differing | 12 |
| largest_difference | 1 |
| rms_difference_lsb | 0.3464 |
| model_max_err_lsb | 1 |

## Samples that differ

| sample | transistors | model |
|---|---|---|
| 11 | 19 | 20 |
| 19 | 6 | 7 |
| 24 | 61 | 62 |
| 26 | 62 | 63 |
| 33 | 1 | 0 |
| 35 | 2 | 1 |
| 61 | 44 | 43 |
| 69 | 57 | 56 |
| 74 | 2 | 1 |
| 76 | 1 | 0 |
| 83 | 62 | 63 |
| 85 | 61 | 62 |
