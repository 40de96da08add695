.subckt preamp INP INN REFP REFN OUTP OUTN NB VDD VSS

* pair a, INP against REFP
* 32/1: W/L = 32 keeps the pair near weak inversion for gain, 32 um2 brings the averaged
* offset under 1.2 mV
xm1 OUTN INP TA VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2 OUTP REFP TA VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 20/1: 5 x the 4/1 bias unit for 50 uA, W/L = 20 keeps TA above 0.17 V at slow_cold
xm3 TA NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pair b, INN against REFN
* 32/1: as pair a
xm4 OUTP INN TB VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm5 OUTN REFN TB VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 20/1: as pair a
xm6 TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* loads
* 2.85/51.81: about 6.05 kohm for a 0.3 V drop at 50 uA, 148 um2 for about 0.3 % matching
xr1 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=51.81
xr2 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=51.81

.ends preamp
