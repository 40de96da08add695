quefold wake-up from power-down with the encoder
.include ../cells/preamp_array.spice
.include ../cells/fine_amp_array.spice
.include ../cells/latch_array.spice
.include ../cells/quefold.spice
.include cosim_snippet.sp

.include supplies.sp
.include clock.sp

* full scale, 3 MHz
vinp inp 0 sin(1.2 0.25 3meg)
vinn inn 0 sin(1.2 -0.25 3meg)
rinp inp VINP 50
rinn inn VINN 50

* power-down from the start, released between clock edges at 210 ns
vpd PD 0 pwl(0 {vdd} 209.5n {vdd} 210.5n 0)
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

.options klu

* READY rises about 0.8 us after the release. The delay is fitted on the samples from 1 us after it on.
.control
set wr_singlescale
set wr_vecnames
save v(VINP) v(VINN) v(CLK) v(PD) v(xdut.NB) i(vdd)
tran 200p 1530n
let vd = v(VINP) - v(VINN)
let clk = v(CLK)
let pd = v(PD)
let nb = v(xdut.NB)
let ivdd = i(vdd)
eprvcd encoder_d0 encoder_d1 encoder_d2 encoder_d3 encoder_d4 encoder_d5 encoder_ovr encoder_ready > wakeup.vcd
wrdata wakeup.txt vd clk pd nb ivdd
.endc

.end
