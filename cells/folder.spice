.subckt folder IP0 IP1 IP2 IP3 IP4 IN0 IN1 IN2 IN3 IN4 FP FN NB VDD VSS

* pair 0, rising
* 8/0.5 pairs: their gates are most of a preamp output's load, and the front end's delay and its
* near-Nyquist distortion scale with that load. 4 um2 gives about 3.5 mV of pair offset, 1.3 mV at the input
xp0 FN IP0 S0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn0 FP IN0 S0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail 0
* each tail is four 16/1 in series-parallel: the 40 uA of one 16/1 on NB with half its current
* mismatch, because every crossing carries the error of four other tails
xt0a1 S0 NB T0a VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt0a2 T0a NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt0b1 S0 NB T0b VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt0b2 T0b NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pair 1, falling
xp1 FP IP1 S1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1 FN IN1 S1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail 1
xt1a1 S1 NB T1a VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1a2 T1a NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1b1 S1 NB T1b VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1b2 T1b NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pair 2, rising
xp2 FN IP2 S2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 FP IN2 S2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail 2
xt2a1 S2 NB T2a VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2a2 T2a NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2b1 S2 NB T2b VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2b2 T2b NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pair 3, falling
xp3 FP IP3 S3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 FN IN3 S3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail 3
xt3a1 S3 NB T3a VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt3a2 T3a NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt3b1 S3 NB T3b VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt3b2 T3b NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pair 4, rising (balance or dummy)
xp4 FN IP4 S4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 FP IN4 S4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail 4
xt4a1 S4 NB T4a VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt4a2 T4a NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt4b1 S4 NB T4b VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt4b2 T4b NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads
* 5.73/77.9: about 4.49 kohm for a largest drop near 0.42 V at fast_hot, 446 um2 for matching
xrp VDD FP VSS sky130_fd_pr__res_high_po w=5.73 l=77.9
xrn VDD FN VSS sky130_fd_pr__res_high_po w=5.73 l=77.9

.ends folder
