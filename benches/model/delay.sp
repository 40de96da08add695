quefold model block: fine-signal crossing delay at the near-Nyquist sine
.include ../../cells/latch_array.spice
.include ../../cells/quefold.spice

.include ../supplies.sp
.include ../clock.sp

* 110% of full scale at 1021/2048 of the clock, so that an end transition pushed past full scale is still
* passed and timed
vinp inp 0 sin(1.2 0.275 24.92675781meg)
vinn inn 0 sin(1.2 -0.275 24.92675781meg)
rinp inp VINP 50
rinn inn VINN 50

* latches clocked and loaded as in the sine bench, without the encoder
xdut VINP VINN VREFP VREFN CLK F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

.options klu

* the fine signals are read at the ring. Each latch's regeneration kicks its amplifier's outputs after the
* edge, and a slow passage near the ends of the range then takes its first zero crossing on such a glitch,
* which read up to 0.8 ns of false delay there. The amplifiers add a delay common to all 16 paths.
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) i(vdd) i(vrefp)
+ v(xdut.n00) v(xdut.n16) v(xdut.n01) v(xdut.n17)
+ v(xdut.n02) v(xdut.n18) v(xdut.n03) v(xdut.n19)
+ v(xdut.n04) v(xdut.n20) v(xdut.n05) v(xdut.n21)
+ v(xdut.n06) v(xdut.n22) v(xdut.n07) v(xdut.n23)
+ v(xdut.n08) v(xdut.n24) v(xdut.n09) v(xdut.n25)
+ v(xdut.n10) v(xdut.n26) v(xdut.n11) v(xdut.n27)
+ v(xdut.n12) v(xdut.n28) v(xdut.n13) v(xdut.n29)
+ v(xdut.n14) v(xdut.n30) v(xdut.n15) v(xdut.n31)

* 25 ns to settle, then five clocks and about 2.5 input periods
tran 200p 125n
let vin = v(inp) - v(inn)
let ivdd = i(vdd)
let iref = i(vrefp)
let f0 = v(xdut.n00) - v(xdut.n16)
let f1 = v(xdut.n01) - v(xdut.n17)
let f2 = v(xdut.n02) - v(xdut.n18)
let f3 = v(xdut.n03) - v(xdut.n19)
let f4 = v(xdut.n04) - v(xdut.n20)
let f5 = v(xdut.n05) - v(xdut.n21)
let f6 = v(xdut.n06) - v(xdut.n22)
let f7 = v(xdut.n07) - v(xdut.n23)
let f8 = v(xdut.n08) - v(xdut.n24)
let f9 = v(xdut.n09) - v(xdut.n25)
let f10 = v(xdut.n10) - v(xdut.n26)
let f11 = v(xdut.n11) - v(xdut.n27)
let f12 = v(xdut.n12) - v(xdut.n28)
let f13 = v(xdut.n13) - v(xdut.n29)
let f14 = v(xdut.n14) - v(xdut.n30)
let f15 = v(xdut.n15) - v(xdut.n31)
wrdata delay.txt vin ivdd iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
.endc

.end
