# Transistor SNDR over mismatch at slow_cold

Written by `make sndr-draws` (quefold/record.py) on 2026-12-23, work tree at 2eed37e. A commit name that ends in -dirty means that the tree held uncommitted changes.

## Worst case of each row

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model, 1021 cycles in 2048 samples (24.93 MHz), latch offset included, latch and preamp noise estimated from .noise | at least 34 | 36.196 | dB | slow_cold | 36.196 | 36.196 | met on the schematic |
| stretch: model SFDR, same record | at least 44 | 44.358 | dB | slow_cold | 44.358 | 44.358 | met on the schematic (stretch) |
| model against the transistor .dc transitions, rms over the 63 positions | at most 0.15 | 0.050061 | LSB | slow_cold | 0.050061 | 0.050061 | met on the schematic |
| whole converter on transistors, extracted preamp array, folders and ring, estimated wires between blocks and the encoder in d_cosim, 127 cycles in 256 clocks (24.80 MHz) at -0.03 dBFS, no mismatch, no noise | at least 35 | 36.009 | dB | slow_cold | 36.009 | 36.009 | met on the schematic |
| the specification's SNDR limit held on transistors over mismatch: the sndr record with the kit's mismatch, every one of four fixed-seed draws | at least 34 | 34.522 | dB | slow_cold sample 1 | 34.522 | 36.607 | met on the schematic |
| the sndr record with the kit's mismatch, every one of the same four fixed-seed draws, against the 35 dB that leaves the model's draws their margin | at least 35 | 34.522 | dB | slow_cold sample 1 | 34.522 | 36.607 | missed on the schematic (stretch) |
| largest spur of the same record: whole converter on transistors, extracted preamp array, folders and ring, estimated wires between blocks and the encoder in d_cosim, 127 cycles in 256 clocks at -0.03 dBFS, no mismatch, no noise | at least 44 | 42.391 | dB | slow_cold | 42.391 | 42.391 | missed on the schematic (stretch) |
| model, lowest SNDR of 200 fixed-seed draws on the 2048-sample record (24.93 MHz), each with fresh preamp offsets, folder pair phases, ladder units and comparator offsets from the sigmas of the block decks' drawn runs, with the crossing delays and the noise estimated from .noise | at least 34 | 35.245 | dB | slow_cold | 35.245 | 35.245 | met on the schematic |
| fine comparators' input-referred offset at the ring, sigma pooled over the 16 comparators of the model's drawn comparator deck (both amplifier stages with the averaging, and the latch) | at most 1.17 | 1.459 | mV | slow_cold | 1.459 | 1.459 | missed on the schematic (stretch) |
| whole converter on transistors as in transistor_sndr, 13 cycles in 256 clocks (2.54 MHz) at -0.03 dBFS, no mismatch, no noise | at least 34 | 37.211 | dB | slow_cold | 37.211 | 37.211 | met on the schematic (stretch) |
| the slow record with the kit's mismatch, every one of eight fixed-seed draws | at least 34 | 36.32 | dB | slow_cold sample 5 | 36.32 | 36.891 | met on the schematic (stretch) |

## Each corner

| row | unit | slow_cold | slow_cold sample 1 | slow_cold sample 2 | slow_cold sample 3 | slow_cold sample 4 | slow_cold sample 5 | slow_cold sample 6 | slow_cold sample 7 | slow_cold sample 8 |
|---|---|---|---|---|---|---|---|---|---|---|
| model_sndr | dB | 36.1957 |  |  |  |  |  |  |  |  |
| model_sfdr | dB | 44.358 |  |  |  |  |  |  |  |  |
| model_agreement | LSB | 0.0500605 |  |  |  |  |  |  |  |  |
| transistor_sndr | dB | 36.0091 |  |  |  |  |  |  |  |  |
| transistor_sndr_draws | dB |  | 34.522 | 35.8723 | 35.3845 | 34.9952 | 35.4893 | 35.9728 | 36.6067 | 35.7845 |
| transistor_sndr_draws_stretch | dB |  | 34.522 | 35.8723 | 35.3845 | 34.9952 | 35.4893 | 35.9728 | 36.6067 | 35.7845 |
| transistor_sfdr | dB | 42.3908 |  |  |  |  |  |  |  |  |
| model_draws_sndr | dB | 35.2449 |  |  |  |  |  |  |  |  |
| comparator_offset_goal | mV | 1.45898 |  |  |  |  |  |  |  |  |
| slow_sndr | dB | 37.2111 |  |  |  |  |  |  |  |  |
| slow_sndr_draws | dB |  | 36.8704 | 36.4285 | 36.7322 | 36.5452 | 36.3203 | 36.8909 | 36.3324 | 36.7054 |

## Figures that the post scripts printed

### sndr

| figure | slow_cold | slow_cold_sample_1 | slow_cold_sample_2 | slow_cold_sample_3 | slow_cold_sample_4 | slow_cold_sample_5 | slow_cold_sample_6 | slow_cold_sample_7 | slow_cold_sample_8 |
|---|---|---|---|---|---|---|---|---|---|
| sndr_db | 36.0091 | 34.522 | 35.8723 | 35.3845 | 34.9952 | 35.4893 | 35.9728 | 36.6067 | 35.7845 |
| sfdr_db | 42.3908 | 39.8582 | 44.7858 | 40.8288 | 40.3014 | 43.4133 | 45.66 | 46.0634 | 43.9979 |
| hd3_dbc | -42.3908 | -39.8582 | -44.7858 | -40.8288 | -40.3014 | -43.4133 | -45.66 | -46.0634 | -43.9979 |
| samples | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 |
| delay_ns | 27.51 | 27.51 | 27.5 | 27.51 | 27.51 | 27.51 | 27.51 | 27.53 | 27.51 |
| power_mw | 4.9375 | 5.04331 | 4.791 | 5.01812 | 4.92822 | 4.95078 | 5.04166 | 4.77399 | 5.03226 |
| ladder_ua | 120.071 | 119.955 | 120.031 | 119.927 | 119.915 | 120.092 | 120.178 | 119.893 | 119.958 |
| err_rise_b0_lsb | 0.206897 | 0.551724 | 0.241379 | 0.413793 | 0.206897 | -0.0344828 | 0.206897 | 0.103448 | 0.37931 |
| err_rise_b1_lsb | 0.142857 | 0.285714 | 0.0714286 | 0.0714286 | 0.0714286 | 0.0714286 | 0.428571 | 0.0714286 | 0 |
| err_rise_b2_lsb | -0.181818 | -0.181818 | -0.0909091 | -0.0909091 | -0.181818 | -0.0909091 | 0 | -0.0909091 | 0 |
| err_rise_b3_lsb | -0.1 | -0.2 | -0.1 | 0.2 | 0.1 | 0.1 | -0.2 | 0.1 | 0.2 |
| err_rise_b4_lsb | 0.1 | 0.1 | -0.2 | 0.2 | 0 | -0.1 | 0.1 | 0.0909091 | 0.2 |
| err_rise_b5_lsb | 0 | 0.166667 | 0 | 0.0833333 | 0.0833333 | 0 | 0 | -0.0909091 | -0.25 |
| err_rise_b6_lsb | -0.307692 | -0.230769 | -0.428571 | -0.384615 | -0.230769 | -0.230769 | -0.230769 | -0.230769 | -0.307692 |
| err_rise_b7_lsb | -0.689655 | -0.689655 | -0.482759 | -0.655172 | -0.793103 | -0.793103 | -0.758621 | -0.517241 | -0.62069 |
| err_fall_b0_lsb | 0.689655 | 0.793103 | 0.724138 | 0.827586 | 0.655172 | 0.344828 | 0.586207 | 0.482759 | 0.758621 |
| err_fall_b1_lsb | 0.230769 | 0.230769 | 0.428571 | 0.230769 | 0.384615 | 0.230769 | 0.384615 | 0.153846 | 0.0769231 |
| err_fall_b2_lsb | 0 | -0.333333 | 0.0909091 | -0.0833333 | -0.0833333 | 0.166667 | 0.25 | 0.181818 | 0.0833333 |
| err_fall_b3_lsb | -0.1 | -0.4 | 0.1 | 0.1 | 0 | -0.1 | -0.1 | -0.0909091 | 0.1 |
| err_fall_b4_lsb | 0.1 | 0.1 | 0.1 | 0 | 0.1 | 0 | -0.1 | 0 | 0.1 |
| err_fall_b5_lsb | 0.181818 | 0.181818 | 0.181818 | 0.181818 | 0.363636 | 0 | 0.181818 | -0.0909091 | -0.0909091 |
| err_fall_b6_lsb | -0.0714286 | -0.214286 | -0.142857 | -0.142857 | 0 | -0.0714286 | -0.0714286 | 0 | -0.214286 |
| err_fall_b7_lsb | -0.206897 | -0.275862 | 0.0344828 | -0.241379 | -0.482759 | -0.517241 | -0.37931 | -0.103448 | -0.241379 |

### sndr_slow

| figure | slow_cold | slow_cold_sample_1 | slow_cold_sample_2 | slow_cold_sample_3 | slow_cold_sample_4 | slow_cold_sample_5 | slow_cold_sample_6 | slow_cold_sample_7 | slow_cold_sample_8 |
|---|---|---|---|---|---|---|---|---|---|
| sndr_db | 37.2111 | 36.8704 | 36.4285 | 36.7322 | 36.5452 | 36.3203 | 36.8909 | 36.3324 | 36.7054 |
| sfdr_db | 48.3473 | 45.2751 | 45.2055 | 45.6715 | 44.9227 | 46.8012 | 46.6676 | 46.5476 | 48.3802 |
| hd3_dbc | -53.7643 | -54.8075 | -66.4719 | -55.73 | -50.0775 | -52.7427 | -66.3892 | -55.6593 | -65.2418 |
| samples | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 |
| delay_ns | 27.72 | 27.72 | 27.67 | 27.67 | 27.54 | 27.67 | 27.72 | 27.67 | 27.67 |
| power_mw | 4.93047 | 5.0358 | 4.7841 | 5.01096 | 4.92071 | 4.94383 | 5.03464 | 4.76702 | 5.02462 |
| ladder_ua | 120.075 | 119.958 | 120.034 | 119.931 | 119.918 | 120.096 | 120.182 | 119.896 | 119.961 |
| err_rise_b0_lsb | -0.206897 | -0.103448 | -0.172414 | -0.172414 | -0.241379 | -0.413793 | -0.275862 | -0.275862 | -0.172414 |
| err_rise_b1_lsb | -0.142857 | 0.0714286 | -0.0714286 | -0.0714286 | -0.0714286 | -0.142857 | 0 | -0.285714 | -0.0714286 |
| err_rise_b2_lsb | -0.0909091 | -0.181818 | 0 | -0.0909091 | -0.272727 | -0.0909091 | 0 | -0.181818 | 0 |
| err_rise_b3_lsb | 0 | -0.1 | -0.1 | 0 | 0 | 0 | -0.1 | 0 | 0.1 |
| err_rise_b4_lsb | 0 | 0 | 0 | 0.1 | 0 | -0.1 | 0 | 0.1 | 0.1 |
| err_rise_b5_lsb | 0.0909091 | 0.181818 | 0 | 0.181818 | 0.0909091 | 0 | 0.0909091 | -0.0909091 | -0.0909091 |
| err_rise_b6_lsb | 0 | 0 | -0.0714286 | -0.0714286 | 0.142857 | 0.142857 | 0 | 0 | -0.0714286 |
| err_rise_b7_lsb | 0.137931 | 0.137931 | 0.37931 | 0.172414 | 0.0344828 | 0.103448 | 0.103448 | 0.241379 | 0.241379 |
| err_fall_b0_lsb | -0.137931 | -0.0689655 | -0.172414 | -0.103448 | -0.137931 | -0.344828 | -0.172414 | -0.241379 | -0.137931 |
| err_fall_b1_lsb | 0 | 0.0714286 | 0 | 0 | 0.0714286 | -0.0714286 | 0.142857 | -0.214286 | 0 |
| err_fall_b2_lsb | -0.0909091 | -0.272727 | 0 | -0.0909091 | -0.181818 | -0.0909091 | 0.0909091 | -0.0909091 | 0 |
| err_fall_b3_lsb | 0 | -0.2 | 0 | 0 | 0.1 | 0 | 0 | 0.2 | 0.1 |
| err_fall_b4_lsb | 0 | 0 | 0 | 0.1 | 0.1 | 0 | 0 | 0.2 | 0.2 |
| err_fall_b5_lsb | 0.0909091 | 0.0909091 | 0.0909091 | 0.181818 | 0.272727 | 0.0909091 | 0.181818 | 0 | -0.0909091 |
| err_fall_b6_lsb | 0.142857 | 0 | 0.142857 | -0.0714286 | 0.142857 | 0.285714 | 0.0714286 | 0.0714286 | 0 |
| err_fall_b7_lsb | 0.206897 | 0.172414 | 0.344828 | 0.241379 | 0.172414 | 0.137931 | 0.103448 | 0.310345 | 0.275862 |

## Against the model's draws

The model draws 200 times (seed 5) from the model bench's nominal parameters, crossing delays and pooled
sigmas, without noise, on each record's own 256 clocks.

### sndr, 127 cycles in 256 clocks

```
model_draws = 200
model_mean_db = 35.8802
model_spread_db = 0.256228
transistor_seeds = 8
transistor_mean_db = 35.5784
transistor_spread_db = 0.637343
mean_difference_db = 0.301832
welch_t = 1.33517
welch_freedom = 7.09079
welch_p = 0.22309
variance_ratio = 0.161625
f_p = 2.91367e-06
detectable_difference_8_seeds_db = 0.533168
```

### sndr_slow, 13 cycles in 256 clocks

```
model_draws = 200
model_mean_db = 36.8669
model_spread_db = 0.230139
transistor_seeds = 8
transistor_mean_db = 36.6032
transistor_spread_db = 0.229441
mean_difference_db = 0.263751
welch_t = 3.18787
welch_freedom = 7.57432
welch_p = 0.013798
variance_ratio = 1.00609
f_p = 0.873654
detectable_difference_8_seeds_db = 0.192672
```
