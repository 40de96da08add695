quefold overload of 150% of full scale and its recovery, with the encoder
.include ../cells/preamp_array.spice
.include ../cells/fine_amp_array.spice
.include ../cells/latch_array.spice
.include ../cells/quefold.spice
.include cosim_snippet.sp

.include supplies.sp
.include clock.sp

* +-0.75 V, 3 cycles in 53 clocks, so that the six returns into range fall a sixth of a clock apart. The 5 ns
* start puts their first samples 1.4 to 14 LSB inside full scale, away from the edge where the first and
* second sample would swap with the fitted delay.
vinp inp 0 sin(1.2 0.375 {150e6/53} 5n)
vinn inn 0 sin(1.2 -0.375 {150e6/53} 5n)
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
tran 200p 1100n
let vd = v(VINP) - v(VINN)
let clk = v(CLK)
eprvcd encoder_d0 encoder_d1 encoder_d2 encoder_d3 encoder_d4 encoder_d5 encoder_ovr > overload.vcd
wrdata overload.txt vd clk
.endc

.end
