quefold model block: fine-signal crossing delay at the near-Nyquist sine
.include ../../cells/fine_amp_array.spice
.include ../../cells/latch_array.spice
.include ../../cells/quefold.spice

.include ../supplies.sp
.include ../clock.sp

* the record's -0.03 dBFS at 39/80 of the clock in place of its 1021/2048. The passages then slide by 1.03 ns
* of the clock period each input period and cover it in 20 periods, where the record's own frequency would
* take 170, and the input's slope is 2.2% lower.
vinp inp 0 sin(1.2 0.249138 24.375meg)
vinn inn 0 sin(1.2 -0.249138 24.375meg)
rinp inp VINP 50
rinn inn VINN 50

* latches clocked and loaded as in the sine bench, without the encoder
vpd PD 0 0
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

.options klu

* the fine signals are read at the second-stage outputs, where the latches see them. Each latch's
* regeneration and reset kick these nodes after either clock edge, and the latches load them while they
* evaluate, so only the crossings in the last 5 ns before a rising edge are timed (quefold/delay.py).
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(CLK) i(vdd) i(vrefp)
+ v(xdut.xlatches.ap0) v(xdut.xlatches.an0) v(xdut.xlatches.ap1) v(xdut.xlatches.an1)
+ v(xdut.xlatches.ap2) v(xdut.xlatches.an2) v(xdut.xlatches.ap3) v(xdut.xlatches.an3)
+ v(xdut.xlatches.ap4) v(xdut.xlatches.an4) v(xdut.xlatches.ap5) v(xdut.xlatches.an5)
+ v(xdut.xlatches.ap6) v(xdut.xlatches.an6) v(xdut.xlatches.ap7) v(xdut.xlatches.an7)
+ v(xdut.xlatches.ap8) v(xdut.xlatches.an8) v(xdut.xlatches.ap9) v(xdut.xlatches.an9)
+ v(xdut.xlatches.ap10) v(xdut.xlatches.an10) v(xdut.xlatches.ap11) v(xdut.xlatches.an11)
+ v(xdut.xlatches.ap12) v(xdut.xlatches.an12) v(xdut.xlatches.ap13) v(xdut.xlatches.an13)
+ v(xdut.xlatches.ap14) v(xdut.xlatches.an14) v(xdut.xlatches.ap15) v(xdut.xlatches.an15)

* 25 ns to settle, then 20.6 input periods
tran 200p 870n
let vin = v(inp) - v(inn)
let clk = v(CLK)
let ivdd = i(vdd)
let iref = i(vrefp)
let f0 = v(xdut.xlatches.ap0) - v(xdut.xlatches.an0)
let f1 = v(xdut.xlatches.ap1) - v(xdut.xlatches.an1)
let f2 = v(xdut.xlatches.ap2) - v(xdut.xlatches.an2)
let f3 = v(xdut.xlatches.ap3) - v(xdut.xlatches.an3)
let f4 = v(xdut.xlatches.ap4) - v(xdut.xlatches.an4)
let f5 = v(xdut.xlatches.ap5) - v(xdut.xlatches.an5)
let f6 = v(xdut.xlatches.ap6) - v(xdut.xlatches.an6)
let f7 = v(xdut.xlatches.ap7) - v(xdut.xlatches.an7)
let f8 = v(xdut.xlatches.ap8) - v(xdut.xlatches.an8)
let f9 = v(xdut.xlatches.ap9) - v(xdut.xlatches.an9)
let f10 = v(xdut.xlatches.ap10) - v(xdut.xlatches.an10)
let f11 = v(xdut.xlatches.ap11) - v(xdut.xlatches.an11)
let f12 = v(xdut.xlatches.ap12) - v(xdut.xlatches.an12)
let f13 = v(xdut.xlatches.ap13) - v(xdut.xlatches.an13)
let f14 = v(xdut.xlatches.ap14) - v(xdut.xlatches.an14)
let f15 = v(xdut.xlatches.ap15) - v(xdut.xlatches.an15)
wrdata delay.txt vin clk ivdd iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
.endc

.end
