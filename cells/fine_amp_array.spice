.subckt fine_amp_array FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15
+ AP0 AP1 AP2 AP3 AP4 AP5 AP6 AP7 AP8 AP9 AP10 AP11 AP12 AP13 AP14 AP15
+ AN0 AN1 AN2 AN3 AN4 AN5 AN6 AN7 AN8 AN9 AN10 AN11 AN12 AN13 AN14 AN15 NB VDD VSS

* first stage, on the ring nodes
xfirst0 FP0 FN0 mp0 mn0 NB VDD VSS fine_amp
xfirst1 FP1 FN1 mp1 mn1 NB VDD VSS fine_amp
xfirst2 FP2 FN2 mp2 mn2 NB VDD VSS fine_amp
xfirst3 FP3 FN3 mp3 mn3 NB VDD VSS fine_amp
xfirst4 FP4 FN4 mp4 mn4 NB VDD VSS fine_amp
xfirst5 FP5 FN5 mp5 mn5 NB VDD VSS fine_amp
xfirst6 FP6 FN6 mp6 mn6 NB VDD VSS fine_amp
xfirst7 FP7 FN7 mp7 mn7 NB VDD VSS fine_amp
xfirst8 FP8 FN8 mp8 mn8 NB VDD VSS fine_amp
xfirst9 FP9 FN9 mp9 mn9 NB VDD VSS fine_amp
xfirst10 FP10 FN10 mp10 mn10 NB VDD VSS fine_amp
xfirst11 FP11 FN11 mp11 mn11 NB VDD VSS fine_amp
xfirst12 FP12 FN12 mp12 mn12 NB VDD VSS fine_amp
xfirst13 FP13 FN13 mp13 mn13 NB VDD VSS fine_amp
xfirst14 FP14 FN14 mp14 mn14 NB VDD VSS fine_amp
xfirst15 FP15 FN15 mp15 mn15 NB VDD VSS fine_amp

* offset averaging between the stages
* neighbours differ by one fine phase, so the averaging current flows only for the offsets and the
* fold's curvature. mp16 would be mn0 (f16 = -f0), so the two closing resistors cross. 1.7 kohm, a ninth
* of the first stage's load, spreads each amplifier's offset over about seven nodes. The signal's own
* current runs through every unit, about 28 uA at slow_cold, so a unit's mismatch becomes an offset, and
* the units are 2.85 wide for the area that keeps it small. No latch sits on these nodes, because a latch
* here would kick its neighbours
xrp0 mp0 mp1 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp1 mp1 mp2 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp2 mp2 mp3 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp3 mp3 mp4 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp4 mp4 mp5 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp5 mp5 mp6 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp6 mp6 mp7 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp7 mp7 mp8 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp8 mp8 mp9 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp9 mp9 mp10 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp10 mp10 mp11 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp11 mp11 mp12 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp12 mp12 mp13 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp13 mp13 mp14 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp14 mp14 mp15 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrp15 mp15 mn0 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn0 mn0 mn1 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn1 mn1 mn2 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn2 mn2 mn3 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn3 mn3 mn4 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn4 mn4 mn5 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn5 mn5 mn6 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn6 mn6 mn7 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn7 mn7 mn8 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn8 mn8 mn9 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn9 mn9 mn10 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn10 mn10 mn11 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn11 mn11 mn12 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn12 mn12 mn13 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn13 mn13 mn14 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn14 mn14 mn15 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7
xrn15 mn15 mp0 VSS sky130_fd_pr__res_high_po w=2.85 l=13.7

* stage to stage, 20 um each
cwire_mp0 mp0 VSS 3f
cwire_mn0 mn0 VSS 3f
cwire_mp1 mp1 VSS 3f
cwire_mn1 mn1 VSS 3f
cwire_mp2 mp2 VSS 3f
cwire_mn2 mn2 VSS 3f
cwire_mp3 mp3 VSS 3f
cwire_mn3 mn3 VSS 3f
cwire_mp4 mp4 VSS 3f
cwire_mn4 mn4 VSS 3f
cwire_mp5 mp5 VSS 3f
cwire_mn5 mn5 VSS 3f
cwire_mp6 mp6 VSS 3f
cwire_mn6 mn6 VSS 3f
cwire_mp7 mp7 VSS 3f
cwire_mn7 mn7 VSS 3f
cwire_mp8 mp8 VSS 3f
cwire_mn8 mn8 VSS 3f
cwire_mp9 mp9 VSS 3f
cwire_mn9 mn9 VSS 3f
cwire_mp10 mp10 VSS 3f
cwire_mn10 mn10 VSS 3f
cwire_mp11 mp11 VSS 3f
cwire_mn11 mn11 VSS 3f
cwire_mp12 mp12 VSS 3f
cwire_mn12 mn12 VSS 3f
cwire_mp13 mp13 VSS 3f
cwire_mn13 mn13 VSS 3f
cwire_mp14 mp14 VSS 3f
cwire_mn14 mn14 VSS 3f
cwire_mp15 mp15 VSS 3f
cwire_mn15 mn15 VSS 3f

* second stage, into the latches
* divides the latch's offset by the gain of both stages, and its own by the first stage's
xsecond0 mp0 mn0 AP0 AN0 NB VDD VSS latch_driver
xsecond1 mp1 mn1 AP1 AN1 NB VDD VSS latch_driver
xsecond2 mp2 mn2 AP2 AN2 NB VDD VSS latch_driver
xsecond3 mp3 mn3 AP3 AN3 NB VDD VSS latch_driver
xsecond4 mp4 mn4 AP4 AN4 NB VDD VSS latch_driver
xsecond5 mp5 mn5 AP5 AN5 NB VDD VSS latch_driver
xsecond6 mp6 mn6 AP6 AN6 NB VDD VSS latch_driver
xsecond7 mp7 mn7 AP7 AN7 NB VDD VSS latch_driver
xsecond8 mp8 mn8 AP8 AN8 NB VDD VSS latch_driver
xsecond9 mp9 mn9 AP9 AN9 NB VDD VSS latch_driver
xsecond10 mp10 mn10 AP10 AN10 NB VDD VSS latch_driver
xsecond11 mp11 mn11 AP11 AN11 NB VDD VSS latch_driver
xsecond12 mp12 mn12 AP12 AN12 NB VDD VSS latch_driver
xsecond13 mp13 mn13 AP13 AN13 NB VDD VSS latch_driver
xsecond14 mp14 mn14 AP14 AN14 NB VDD VSS latch_driver
xsecond15 mp15 mn15 AP15 AN15 NB VDD VSS latch_driver

.ends fine_amp_array
