.subckt fine_amp INP INN OUTP OUTN NB VDD VSS

* input pair
* 12/0.66: 8 um2 holds the pair near 2 mV of offset. The area loads each ring node with about 50 fF and
* triples the ring's delay spread, so the pair is no larger. At 16/0.5 and 18 uA a side its wider overlap,
* multiplied by the stage's gain of 4, took the folder output under its bandwidth row at slow_cold
xm1 OUTN INP S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.66 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 OUTP INN S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.66 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail, four 3.6/1 for 36 uA, nine tenths of the 4/1 bias unit each. The gain ahead of the averaging divides
* the second stage's and the latch's offsets, and the load cannot rise for it without slowing the
* averaging node, so the current buys it
xt1 S NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xt2 S NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xt3 S NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xt4 S NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78

* loads
* 0.69/31.3: about 15.3 kohm, a 0.28 V drop, and on the bias resistor's material, so gm times the load
* holds over the corners. The output pole at 20 kohm was the slowest of the fine path and swallowed the
* input's last LSB at the near-Nyquist peaks, so the load trades some gain for speed
xr1 VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=31.3
xr2 VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=31.3

.ends fine_amp
