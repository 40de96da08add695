# SNDR cost of mismatch at slow_cold, seed 4 (incomplete)

Runs of 2026-12-23 on commit 7bf5944 at slow_cold (ss, 1.71 V, -40 C, res and cap high), seed 4 with
`MC_MM_SWITCH=1`, as signoff's sample 4. Only the amplifier offsets have been measured so far. No SNDR figure
of this diagnosis has been read yet.

## Method

The decks are in `benches/diagnosis/`. `quefold_probe.sp` is quefold with an ideal voltage source and an ideal
VCVS in series with each fine amplifier input, so a seeded run draws the transistors' mismatch exactly as the
plain converter does. `assemble.py` writes a run folder with the header and leaf netlists that
`signoff sim signoff/quefold.toml sndr --corner slow_cold --samples 0 --out build/diag/gen -j 1` wrote
(stopped once its run folder existed), with the seed changed. `--quiet CELL ...` appends `mult=1e4` to the
kit devices of those cells. That scales their mismatch by 1/100 while every instance still draws its numbers,
so the other blocks keep their own draws (checked on a small deck, where a later instance's values did not
move). With `mult=1e12` the folders' transient stopped at 3e-14 s with "Timestep too small", so 1e4 is used.

    python3 benches/diagnosis/assemble.py benches/diagnosis/offsets.sp build/diag/runs/offsets_s4 4
    python3 benches/diagnosis/assemble.py benches/diagnosis/sndr_probe.sp build/diag/runs/zero_s4 4
    python3 benches/diagnosis/assemble.py benches/diagnosis/sndr_probe.sp build/diag/runs/only_comparators_s4 4 \
        --quiet preamp_array preamp folder interp_ring ladder bias latch4 latch_array
    benches/diagnosis/start.sh build/diag/runs/NAME
    SIGNOFF_VDD=1.71 python3 -m quefold.post sndr build/diag/runs/NAME

A cancelled run is assembled from `sndr_probe.sp` with `--cancel build/diag/runs/offsets_s4/cancel_measured.inc`.
`python3 -m quefold.diagnosis REFERENCE FOLDER OFFSETS` turns two `transfer.sp` sweeps and the offsets table
into transition shifts in LSB. It has not been run on real sweeps yet.

## Results

The ring's fine differentials at mid-scale (`offsets_s4`, .op) lie between -60.2 and +31.9 mV. The amplifier
offsets come from a .dc sweep of the probe ramp with the ring differentials cancelled and the latches in
reset. Their gains read 2.56 to 2.70.

| comparator | amplifier offset at the ring (mV) | amplifier gain |
|---|---|---|
| 0 | 2.586 | 2.631 |
| 1 | 1.636 | 2.596 |
| 2 | -2.467 | 2.577 |
| 3 | -1.773 | 2.670 |
| 4 | -0.867 | 2.594 |
| 5 | -2.582 | 2.559 |
| 6 | 1.687 | 2.668 |
| 7 | 1.647 | 2.620 |
| 8 | 0.044 | 2.645 |
| 9 | -1.828 | 2.672 |
| 10 | 2.687 | 2.651 |
| 11 | -2.169 | 2.704 |
| 12 | -1.680 | 2.623 |
| 13 | -1.098 | 2.700 |
| 14 | -1.635 | 2.622 |
| 15 | -2.544 | 2.595 |

## Not run or not finished

- The clocked ramp of `offsets_s4` (1045 ns, 200 ps step) had not ended after 1 h 45 min, so the comparators'
  total offsets, the latch shares and the cancelled SNDR run are missing.
- `zero_s4` (the check that the probes keep seed 4 at 33.75 dB) and `only_comparators_s4` had not ended either.
  The load average stayed near 9 on 8 cores. A first start of all three was ended at about 09:40 by a kill by
  process name aimed at other runs on the machine, and was restarted at 09:58. The restarted runs were ended at
  about 11:50 with the session that ran them, before any of them had finished, so their folders hold no figure.
- No run of the preamp array, folders, ring, ladder or bias alone, no nominal run, and nothing on seeds 1 and 2.
