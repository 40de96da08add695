quefold slow ramp over 110% of full scale with the encoder
.include ../cells/preamp_array.spice
.include ../cells/fine_amp_array.spice
.include ../cells/latch_array.spice
.include ../cells/quefold.spice
.include cosim_snippet.sp

.include supplies.sp
.include clock.sp

* -0.55 V to +0.55 V over 80 clocks, 0.88 LSB a clock
vinp inp 0 pwl(0 0.925 60n 0.925 1660n 1.475 1760n 1.475)
vinn inn 0 pwl(0 1.475 60n 1.475 1660n 0.925 1760n 0.925)
rinp inp VINP 50
rinn inn VINN 50

vpd PD 0 0
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

* klu, with the 200 ps step limit below, halves the time against the default solver at 50 ps
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(VINP) v(VINN) v(CLK)
tran 200p 1760n
let vd = v(VINP) - v(VINN)
let clk = v(CLK)
eprvcd encoder_d0 encoder_d1 encoder_d2 encoder_d3 encoder_d4 encoder_d5 encoder_ovr encoder_ready > ramp.vcd
wrdata ramp.txt vd clk
.endc

.end
