quefold coherent near-nyquist sndr record with the encoder
.include ../cells/preamp_array.spice
.include ../cells/fine_amp_array.spice
.include ../cells/latch_array.spice
.include ../cells/quefold.spice
.include cosim_snippet.sp

.include supplies.sp
.include clock.sp

* -0.03 dBFS, 127 cycles in 256 clocks
vinp inp 0 sin(1.2 0.24913802 24.8046875meg)
vinn inn 0 sin(1.2 -0.24913802 24.8046875meg)
rinp inp VINP 50
rinn inn VINN 50

vpd PD 0 0
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

.options klu

* reset and 4 fill clocks, then 256 codes: 260 rising edges, the last at 5185 ns, read 5 ns after it
.control
set wr_singlescale
set wr_vecnames
save v(VINP) v(VINN) v(CLK) i(vdd) i(vrefp)
tran 200p 5195n
let vd = v(VINP) - v(VINN)
let clk = v(CLK)
let ivdd = i(vdd)
let iref = i(vrefp)
eprvcd encoder_d0 encoder_d1 encoder_d2 encoder_d3 encoder_d4 encoder_d5 > sndr.vcd
wrdata sndr.txt vd clk ivdd iref
.endc

.end
