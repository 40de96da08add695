# Power-down current by block

Run on 2026-12-24, work tree at 847ef83 (clean), by hand:

```
signoff sim signoff/quefold.toml powerdown --corner fast_hot --out build/pd_blocks
python3 benches/diagnosis/pd_blocks.py build/pd_blocks/spec/powerdown/fast_hot build/pd_blocks/spice
```

The first command is the power-down bench: five clocks of conversion at code 20, PD raised at 100 ns, and
the VDD current averaged from 3 to 4 us. It printed `pd_vdd_ua = 22.124` and `pd_ref_ua = 147.92` (the
ladder, from VREFP) and no latch output off the rails. The second reruns the same netlist with each block's
VDD pin on a 0 V source of its own and a 1 Tohm shunt on every node, and prints each source's current over
the same window:

| block at fast_hot | VDD current in power-down (uA) |
|---|---|
| bias | 0.676 |
| preamp array | 0.087 |
| folders | 0.033 |
| clock driver and PD inverter | 1.962 |
| fine amplifiers | 0.026 |
| 16 fine latches | 16.293 |
| 3 coarse latches | 3.053 |
| whole converter | 22.130 |

The blocks add up to 22.130 uA, the bench's own figure to within the shunts' share. The latches, held in
reset with their tails off and their SR stages holding a decision, leak about 1 uA each at 125 C; every
stage on NB, with its tail at zero gate voltage, leaks less than 0.1 uA.

The same deck was not run to its end at tt and slow_cold: it ran for more than 12 minutes at each without
finishing, where the bench itself takes about 95 s (the design notes, "Block currents in power-down"). At
those corners the whole converter draws 0.37 and 0.26 uA in the bench, and the bias's power-down copy in the
start-up bench, loaded with every tail on NB, draws 0.27 and 0.20 uA, most of it the start-up pull-up's
current into the held SU node.
