.subckt latch_driver INP INN OUTP OUTN NB VDD VSS

* input pair
* 8/0.5, the latch's own pair: these gates load the averaging node, whose pole sets the near-Nyquist
* peak codes, and their offset reaches the ring divided by the first stage's gain
xm1 OUTN INP S VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 OUTP INN S VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, two 3.6/1 for 18 uA. At 9 uA the stage's gain fell to 1.3 at slow_cold and the latch's offset
* passed through nearly whole
xt1 S NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xt2 S NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78

* loads
* 15.3 kohm as in the first stage, which keeps the output pole on the latch's gates where it was
xr1 VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=31.3
xr2 VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=31.3

.ends latch_driver
