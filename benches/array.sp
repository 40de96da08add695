quefold preamp array zero crossings with its ladder and bias
.include ../cells/ladder.spice
.include ../cells/bias.spice

.include supplies.sp

* differential input about the ladder midpoint
vsweep vx 0 0
vcommon cm 0 1.2
binp inp 0 v = v(cm) + v(vx) / 2
binn inn 0 v = v(cm) - v(vx) / 2
rinp inp VINP 50
rinn inn VINN 50

xladder VREFP VREFN T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 0 ladder
xbias nb 0 vdd 0 bias

* the folder inputs are gates, so in dc the outputs carry no load
xdut VINP VINN VREFN T02 T04 T06 T08 T10 T12 T14 T16 T18 T20 T22 T24 T26 T28 T30 VREFP
+ op0 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ dp dn nb vdd 0 preamp_array

.control
set wr_singlescale
set wr_vecnames
save v(vx) v(dp) v(dn) v(op0) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8) v(on9) v(on10) v(on11) v(on12) v(on13) v(on14) v(on15)
dc vsweep -0.6 0.6 5m
let vd = v(vx)
let dummy = v(dp) - v(dn)
let out0 = v(op0) - v(on0)
let out1 = v(op1) - v(on1)
let out2 = v(op2) - v(on2)
let out3 = v(op3) - v(on3)
let out4 = v(op4) - v(on4)
let out5 = v(op5) - v(on5)
let out6 = v(op6) - v(on6)
let out7 = v(op7) - v(on7)
let out8 = v(op8) - v(on8)
let out9 = v(op9) - v(on9)
let out10 = v(op10) - v(on10)
let out11 = v(op11) - v(on11)
let out12 = v(op12) - v(on12)
let out13 = v(op13) - v(on13)
let out14 = v(op14) - v(on14)
let out15 = v(op15) - v(on15)
wrdata array.txt vd dummy out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
.endc

.end
