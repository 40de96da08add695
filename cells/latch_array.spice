.subckt latch_array FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15 FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15 VINP VINN RP0 RN0 RP1 RN1 RP2 RN2 CLK F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 NB PD VDD VSS

* clock driver
* the first stage is a nand with PD's complement, so that power-down holds every latch in reset
xm1 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of about 4 into xm3 and xm4
xm1b clkb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 clkb CLK clks VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the inverter's, as two in series
xm2b clks pdb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3 clki clkb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ starts every evaluation, about 100 ps into 250 fF
xm4 clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reset edge is not critical
c1 clki VSS 60f $ estimated clock wire across 19 latch cells

* fine amplifiers, which keep the latches' kickback off the ring and raise the signal at the latch
xamps FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15
+ ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10 ap11 ap12 ap13 ap14 ap15
+ an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 an11 an12 an13 an14 an15 NB VDD VSS fine_amp_array

* amplifier outputs to their latches, 10 um each
cwire_ap0 ap0 VSS 2f
cwire_an0 an0 VSS 2f
cwire_ap1 ap1 VSS 2f
cwire_an1 an1 VSS 2f
cwire_ap2 ap2 VSS 2f
cwire_an2 an2 VSS 2f
cwire_ap3 ap3 VSS 2f
cwire_an3 an3 VSS 2f
cwire_ap4 ap4 VSS 2f
cwire_an4 an4 VSS 2f
cwire_ap5 ap5 VSS 2f
cwire_an5 an5 VSS 2f
cwire_ap6 ap6 VSS 2f
cwire_an6 an6 VSS 2f
cwire_ap7 ap7 VSS 2f
cwire_an7 an7 VSS 2f
cwire_ap8 ap8 VSS 2f
cwire_an8 an8 VSS 2f
cwire_ap9 ap9 VSS 2f
cwire_an9 an9 VSS 2f
cwire_ap10 ap10 VSS 2f
cwire_an10 an10 VSS 2f
cwire_ap11 ap11 VSS 2f
cwire_an11 an11 VSS 2f
cwire_ap12 ap12 VSS 2f
cwire_an12 an12 VSS 2f
cwire_ap13 ap13 VSS 2f
cwire_an13 an13 VSS 2f
cwire_ap14 ap14 VSS 2f
cwire_an14 an14 VSS 2f
cwire_ap15 ap15 VSS 2f
cwire_an15 an15 VSS 2f

* fine latches
xfine0 ap0 an0 clki F0 fineb0 VDD VSS latch
xfine1 ap1 an1 clki F1 fineb1 VDD VSS latch
xfine2 ap2 an2 clki F2 fineb2 VDD VSS latch
xfine3 ap3 an3 clki F3 fineb3 VDD VSS latch
xfine4 ap4 an4 clki F4 fineb4 VDD VSS latch
xfine5 ap5 an5 clki F5 fineb5 VDD VSS latch
xfine6 ap6 an6 clki F6 fineb6 VDD VSS latch
xfine7 ap7 an7 clki F7 fineb7 VDD VSS latch
xfine8 ap8 an8 clki F8 fineb8 VDD VSS latch
xfine9 ap9 an9 clki F9 fineb9 VDD VSS latch
xfine10 ap10 an10 clki F10 fineb10 VDD VSS latch
xfine11 ap11 an11 clki F11 fineb11 VDD VSS latch
xfine12 ap12 an12 clki F12 fineb12 VDD VSS latch
xfine13 ap13 an13 clki F13 fineb13 VDD VSS latch
xfine14 ap14 an14 clki F14 fineb14 VDD VSS latch
xfine15 ap15 an15 clki F15 fineb15 VDD VSS latch

* coarse input delay
* 18.7 kohm into about 150 fF of gate: the coarse latches see the input about 2.8 ns late, as the fine
* latches do through preamps, folders, ring and both amplifier stages with the wires between them. Without
* it the coarse and fine decisions of a near-Nyquist input lay more than 8 LSB apart and the fold index came
* out 32 codes wrong
xrdp VINP VINPD VSS sky130_fd_pr__res_high_po w=1.41 l=80
xrdn VINN VINND VSS sky130_fd_pr__res_high_po w=1.41 l=80
* 4.2/4: about 140 fF in strong inversion across the whole input range
xcdp VSS VINPD VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=4 ad=1.22 as=1.22 pd=8.98 ps=8.98
xcdn VSS VINND VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=4 ad=1.22 as=1.22 pd=8.98 ps=8.98

* coarse latches
xcoarse0 VINPD VINND RP0 RN0 clki C0 coarseb0 VDD VSS latch4
xcoarse1 VINPD VINND RP1 RN1 clki C1 coarseb1 VDD VSS latch4
xcoarse2 VINPD VINND RP2 RN2 clki C2 coarseb2 VDD VSS latch4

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
