quefold .dc transfer through the analog chain at the nominal common mode
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/preamp.spice
.include ../cells/preamp_array.spice
.include ../cells/folder.spice
.include ../cells/interp_ring.spice
.include ../cells/quefold.spice

.include supplies.sp

* differential input about the ladder midpoint
vsweep vx 0 0
vcommon cm 0 1.2
binp inp 0 v = v(cm) + v(vx) / 2
binn inn 0 v = v(cm) - v(vx) / 2
rinp inp VINP 50
rinn inn VINN 50

* the latch inputs are gates, so in dc the ring carries no load
xdut VINP VINN VREFP VREFN n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ t08 t16 t24 nb 0 vdd 0 quefold_analog

.control
set wr_singlescale
set wr_vecnames
save v(vx) v(n00) v(n01) v(n02) v(n03) v(n04) v(n05) v(n06) v(n07) v(n08) v(n09) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31)

dc vsweep -0.6 0.6 5m
let vd = v(vx)
let f0 = v(n00) - v(n16)
let f1 = v(n01) - v(n17)
let f2 = v(n02) - v(n18)
let f3 = v(n03) - v(n19)
let f4 = v(n04) - v(n20)
let f5 = v(n05) - v(n21)
let f6 = v(n06) - v(n22)
let f7 = v(n07) - v(n23)
let f8 = v(n08) - v(n24)
let f9 = v(n09) - v(n25)
let f10 = v(n10) - v(n26)
let f11 = v(n11) - v(n27)
let f12 = v(n12) - v(n28)
let f13 = v(n13) - v(n29)
let f14 = v(n14) - v(n30)
let f15 = v(n15) - v(n31)
wrdata transfer.txt vd f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
.endc

.end
