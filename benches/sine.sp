quefold near-nyquist sine with the encoder
.include ../cells/preamp_array.spice
.include ../cells/fine_amp_array.spice
.include ../cells/latch_array.spice
.include ../cells/quefold.spice
.include cosim_snippet.sp

.include supplies.sp
.include clock.sp

* full scale, 49 cycles in 100 clocks
vinp inp 0 sin(1.2 0.25 24.5meg)
vinn inn 0 sin(1.2 -0.25 24.5meg)
rinp inp VINP 50
rinn inn VINN 50

vpd PD 0 0
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

* klu, with the 200 ps step limit below, halves the time against the default solver at 50 ps
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(VINP) v(VINN) v(CLK) i(vdd) i(vrefp)
tran 200p 2075n
let vd = v(VINP) - v(VINN)
let clk = v(CLK)
let ivdd = i(vdd)
let iref = i(vrefp)
eprvcd encoder_d0 encoder_d1 encoder_d2 encoder_d3 encoder_d4 encoder_d5 > sine.vcd
wrdata sine.txt vd clk ivdd iref
.endc

.end
