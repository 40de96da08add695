quefold static transitions in the converter's own netlist, for one seed's diagnosis
.include ../../cells/preamp_array.spice
.include ../../cells/fine_amp_array.spice
.include ../../cells/latch_array.spice
.include ../../cells/quefold.spice

.include ../supplies.sp
.include ../clock.sp

* the sndr bench's netlist with its sine replaced by a swept input. The clock stays low, so the latches
* sit in reset, and the encoder is left out; neither draws mismatch, so every device keeps its draw.
vsweep vx 0 0
binp inp 0 v = 1.2 + v(vx) / 2
binn inn 0 v = 1.2 - v(vx) / 2
rinp inp VINP 50
rinn inn VINN 50

vpd PD 0 0
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

.options klu

.control
set wr_singlescale
set wr_vecnames
save v(vx) v(xdut.n00) v(xdut.n01) v(xdut.n02) v(xdut.n03) v(xdut.n04) v(xdut.n05) v(xdut.n06) v(xdut.n07) v(xdut.n08) v(xdut.n09) v(xdut.n10) v(xdut.n11) v(xdut.n12) v(xdut.n13) v(xdut.n14) v(xdut.n15) v(xdut.n16) v(xdut.n17) v(xdut.n18) v(xdut.n19) v(xdut.n20) v(xdut.n21) v(xdut.n22) v(xdut.n23) v(xdut.n24) v(xdut.n25) v(xdut.n26) v(xdut.n27) v(xdut.n28) v(xdut.n29) v(xdut.n30) v(xdut.n31)
save v(xdut.xlatches.ap0) v(xdut.xlatches.an0) v(xdut.xlatches.ap1) v(xdut.xlatches.an1) v(xdut.xlatches.ap2) v(xdut.xlatches.an2) v(xdut.xlatches.ap3) v(xdut.xlatches.an3) v(xdut.xlatches.ap4) v(xdut.xlatches.an4) v(xdut.xlatches.ap5) v(xdut.xlatches.an5) v(xdut.xlatches.ap6) v(xdut.xlatches.an6) v(xdut.xlatches.ap7) v(xdut.xlatches.an7) v(xdut.xlatches.ap8) v(xdut.xlatches.an8) v(xdut.xlatches.ap9) v(xdut.xlatches.an9) v(xdut.xlatches.ap10) v(xdut.xlatches.an10) v(xdut.xlatches.ap11) v(xdut.xlatches.an11) v(xdut.xlatches.ap12) v(xdut.xlatches.an12) v(xdut.xlatches.ap13) v(xdut.xlatches.an13) v(xdut.xlatches.ap14) v(xdut.xlatches.an14) v(xdut.xlatches.ap15) v(xdut.xlatches.an15)
dc vsweep -0.6 0.6 5m
let vd = v(vx)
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
wrdata static.txt vd f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
let a0 = v(xdut.xlatches.ap0) - v(xdut.xlatches.an0)
let a1 = v(xdut.xlatches.ap1) - v(xdut.xlatches.an1)
let a2 = v(xdut.xlatches.ap2) - v(xdut.xlatches.an2)
let a3 = v(xdut.xlatches.ap3) - v(xdut.xlatches.an3)
let a4 = v(xdut.xlatches.ap4) - v(xdut.xlatches.an4)
let a5 = v(xdut.xlatches.ap5) - v(xdut.xlatches.an5)
let a6 = v(xdut.xlatches.ap6) - v(xdut.xlatches.an6)
let a7 = v(xdut.xlatches.ap7) - v(xdut.xlatches.an7)
let a8 = v(xdut.xlatches.ap8) - v(xdut.xlatches.an8)
let a9 = v(xdut.xlatches.ap9) - v(xdut.xlatches.an9)
let a10 = v(xdut.xlatches.ap10) - v(xdut.xlatches.an10)
let a11 = v(xdut.xlatches.ap11) - v(xdut.xlatches.an11)
let a12 = v(xdut.xlatches.ap12) - v(xdut.xlatches.an12)
let a13 = v(xdut.xlatches.ap13) - v(xdut.xlatches.an13)
let a14 = v(xdut.xlatches.ap14) - v(xdut.xlatches.an14)
let a15 = v(xdut.xlatches.ap15) - v(xdut.xlatches.an15)
wrdata static_amp.txt vd a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
.endc

.end
