quefold slow clocked ramp up and down across two transitions with the encoder
.include ../cells/preamp_array.spice
.include ../cells/fine_amp_array.spice
.include ../cells/latch_array.spice
.include ../cells/quefold.spice
.include cosim_snippet.sp

.include supplies.sp
.include clock.sp

* mid-scale for the fill clocks, then a step to 2.4 LSB that marks the latency, up to 4.8 LSB and back in
* 0.05 LSB a clock, across t35 and t36, whose fine signals 15 and 0 meet at the averaging ring's crossed
* closure. A latch that kicks its neighbours moves a transition one way on the rising half and the other
* way on the falling half.
vinp inp 0 pwl(0 1.2 95n 1.2 96n 1.21875 105n 1.21875 1065n 1.2375 2025n 1.21875 2085n 1.21875)
vinn inn 0 pwl(0 1.2 95n 1.2 96n 1.18125 105n 1.18125 1065n 1.1625 2025n 1.18125 2085n 1.18125)
rinp inp VINP 50
rinn inn VINN 50

vpd PD 0 0
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

.options klu

.control
set wr_singlescale
set wr_vecnames
save v(VINP) v(VINN) v(CLK)
tran 200p 2085n
let vd = v(VINP) - v(VINN)
let clk = v(CLK)
eprvcd encoder_d0 encoder_d1 encoder_d2 encoder_d3 encoder_d4 encoder_d5 > hysteresis.vcd
wrdata hysteresis.txt vd clk
.endc

.end
