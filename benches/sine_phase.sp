quefold near-nyquist sine at full scale on the pins, clock 60 ps later
.include ../cells/preamp_array.spice
.include ../cells/fine_amp_array.spice
.include ../cells/latch_array.spice
.include ../cells/quefold.spice
.include cosim_snippet.sp

.include supplies.sp

* the sine bench's clock with its first edge at 5.06 ns, a phase that puts samples within 0.15 LSB beyond
* t1 and t63 at the input's peaks
vclk clkin 0 pulse(0 {vdd} 5.06n 100p 100p 9.9n 20n)
rclk clkin CLK 50
vrst RST_N 0 pwl(0 0 25n 0 25.1n {vdd})

* 49 cycles in 100 clocks. 0.25023 V a side at the source reads 0.5000 V at VINP - VINN, because the
* 50 ohm sources and the input's capacitance lose 0.1% at 24.5 MHz
vinp inp 0 sin(1.2 0.25023 24.5meg)
vinn inn 0 sin(1.2 -0.25023 24.5meg)
rinp inp VINP 50
rinn inn VINN 50

vpd PD 0 0
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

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
meas tran vd_peak max vd from=1000n to=2075n
.endc

.end
