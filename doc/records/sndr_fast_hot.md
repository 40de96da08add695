# Transistor SNDR at fast_hot

Run on 2026-12-24, by hand, on the cells and benches of 46c9851 (the work tree differed from it in
documents only):

```
signoff sim signoff/quefold.toml sndr --corner fast_hot --samples 0 -j 1 --out build/sndr_fh
```

The `sndr` record, 127 cycles in 256 clocks (24.80 MHz) at -0.03 dBFS on the whole converter with the
encoder, the preamp array, the folders and the ring from their Magic extractions, without mismatch or noise.
CI holds this record at tt and slow_cold only, so the fast_hot figures are recorded here.

| figure at fast_hot | value |
|---|---|
| SNDR (dB) | 36.37 |
| SFDR (dB) | 43.48 |
| third harmonic (dBc) | -43.48 |
| fitted delay (ns) | 27.12 |
| power, VDD x (supply + ladder current) (mW) | 10.82 |

The same record on the cells of 3821314, before the modes' devices, read 36.28 and 43.30 dB.
