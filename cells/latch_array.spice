.subckt latch_array FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15 FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15 VINP VINN RP0 RN0 RP1 RN1 RP2 RN2 CLK F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 VDD VSS

* clock driver
xm1 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of about 4 into xm3 and xm4
xm2 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pull-up
xm3 clki clkb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ starts every evaluation, about 100 ps into 250 fF
xm4 clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reset edge is not critical
c1 clki VSS 60f $ estimated clock wire across 19 latch cells

* fine latches
xfine0 FP0 FN0 clki F0 fineb0 VDD VSS latch
xfine1 FP1 FN1 clki F1 fineb1 VDD VSS latch
xfine2 FP2 FN2 clki F2 fineb2 VDD VSS latch
xfine3 FP3 FN3 clki F3 fineb3 VDD VSS latch
xfine4 FP4 FN4 clki F4 fineb4 VDD VSS latch
xfine5 FP5 FN5 clki F5 fineb5 VDD VSS latch
xfine6 FP6 FN6 clki F6 fineb6 VDD VSS latch
xfine7 FP7 FN7 clki F7 fineb7 VDD VSS latch
xfine8 FP8 FN8 clki F8 fineb8 VDD VSS latch
xfine9 FP9 FN9 clki F9 fineb9 VDD VSS latch
xfine10 FP10 FN10 clki F10 fineb10 VDD VSS latch
xfine11 FP11 FN11 clki F11 fineb11 VDD VSS latch
xfine12 FP12 FN12 clki F12 fineb12 VDD VSS latch
xfine13 FP13 FN13 clki F13 fineb13 VDD VSS latch
xfine14 FP14 FN14 clki F14 fineb14 VDD VSS latch
xfine15 FP15 FN15 clki F15 fineb15 VDD VSS latch

* coarse latches
xcoarse0 VINP VINN RP0 RN0 clki C0 coarseb0 VDD VSS latch4
xcoarse1 VINP VINN RP1 RN1 clki C1 coarseb1 VDD VSS latch4
xcoarse2 VINP VINN RP2 RN2 clki C2 coarseb2 VDD VSS latch4

* estimated wire to the encoder
cf0 F0 VSS 15f
cf1 F1 VSS 15f
cf2 F2 VSS 15f
cf3 F3 VSS 15f
cf4 F4 VSS 15f
cf5 F5 VSS 15f
cf6 F6 VSS 15f
cf7 F7 VSS 15f
cf8 F8 VSS 15f
cf9 F9 VSS 15f
cf10 F10 VSS 15f
cf11 F11 VSS 15f
cf12 F12 VSS 15f
cf13 F13 VSS 15f
cf14 F14 VSS 15f
cf15 F15 VSS 15f
cc0 C0 VSS 15f
cc1 C1 VSS 15f
cc2 C2 VSS 15f

.ends latch_array
