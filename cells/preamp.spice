.subckt preamp INP INN REFP REFN OUTP OUTN NB VDD VSS

* pair a, INP against REFP
* 32/1: W/L = 32 keeps the pair near weak inversion for gain, 32 um2 brings the averaged
* offset under 1.2 mV
xm1 OUTN INP TA VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2 OUTP REFP TA VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 30/1: 7.5 x the 4/1 bias unit for 75 uA, W/L = 30 keeps TA above 0.17 V at slow_cold
xm3 TA NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* pair b, INN against REFN
* 32/1: as pair a
xm4 OUTP INN TB VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm5 OUTN REFN TB VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 30/1: as pair a
xm6 TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* loads
* 2.85/34.12: about 4.04 kohm, the same 0.3 V drop at 75 uA. The output pole is the front end's slowest,
* and at 6.05 kohm and 50 uA the near-Nyquist peaks lost more than a code at ss, 1.71 V and 125 C.
* 98 um2 gives about 0.37 % matching
xr1 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=34.12
xr2 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=34.12

.ends preamp
