# Transistor SNDR at fast_hot

Run on 2026-12-25, by hand, on the cells and benches of 21a871c (the work tree differed from it in
documents only):

```
signoff sim signoff/quefold.toml sndr --corner fast_hot --samples 0 --out build/work/sndr_fast_hot
```

The `sndr` record, 127 cycles in 256 clocks (24.80 MHz) at -0.03 dBFS on the whole converter with the
encoder, the preamp array, the folders and the ring from their Magic extractions, without mismatch or noise.
CI holds this record at tt and slow_cold only, so the fast_hot figures are recorded here.

| figure at fast_hot | value |
|---|---|
| SNDR (dB) | 36.29 |
| SFDR (dB) | 42.60 |
| third harmonic (dBc) | -42.60 |
| fitted delay (ns) | 26.70 |
| power, VDD x (supply + ladder current) (mW) | 13.40 |

The same record read 36.37 and 43.48 dB on the cells of 46c9851, with the preamps at 50 uA into 6.05 kohm.
