quefold model block: preamp array outputs over the input, and its output network
.include ../supplies.sp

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

* test currents into three output pairs, one at a time in the ac runs
iinjd dn dp dc 0 ac 0
iinj7 on7 op7 dc 0 ac 0
iinj15 on15 op15 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(vx) v(dp) v(dn) v(op0) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8) v(on9) v(on10) v(on11) v(on12) v(on13) v(on14) v(on15)
save v(VREFN) v(T01) v(T02) v(T03) v(T04) v(T05) v(T06) v(T07) v(T08) v(T09) v(T10) v(T11) v(T12) v(T13) v(T14) v(T15) v(T16) v(T17) v(T18) v(T19) v(T20) v(T21) v(T22) v(T23) v(T24) v(T25) v(T26) v(T27) v(T28) v(T29) v(T30) v(T31) v(VREFP)

dc vsweep -0.6 0.6 10m
let vd = v(vx)
let outd = v(dp) - v(dn)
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
let common = (v(op7) + v(on7)) / 2
* the taps that the preamps compare, which move in a run with mismatch drawn
wrdata taps.txt v(VREFN) v(T01) v(T02) v(T03) v(T04) v(T05) v(T06) v(T07) v(T08) v(T09) v(T10) v(T11) v(T12) v(T13) v(T14) v(T15) v(T16) v(T17) v(T18) v(T19) v(T20) v(T21) v(T22) v(T23) v(T24) v(T25) v(T26) v(T27) v(T28) v(T29) v(T30) v(T31) v(VREFP)
wrdata array.txt vd outd out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 common

* the output network at mid-scale from three injected pairs: the dummy, the middle and the closed end
alter vsweep dc = 0
foreach source iinjd iinj7 iinj15
  alter $source acmag = 1
  ac lin 1 1k 1k
  let zd = real(v(dp) - v(dn))
  let z0 = real(v(op0) - v(on0))
  let z1 = real(v(op1) - v(on1))
  let z2 = real(v(op2) - v(on2))
  let z3 = real(v(op3) - v(on3))
  let z4 = real(v(op4) - v(on4))
  let z5 = real(v(op5) - v(on5))
  let z6 = real(v(op6) - v(on6))
  let z7 = real(v(op7) - v(on7))
  let z8 = real(v(op8) - v(on8))
  let z9 = real(v(op9) - v(on9))
  let z10 = real(v(op10) - v(on10))
  let z11 = real(v(op11) - v(on11))
  let z12 = real(v(op12) - v(on12))
  let z13 = real(v(op13) - v(on13))
  let z14 = real(v(op14) - v(on14))
  let z15 = real(v(op15) - v(on15))
  wrdata network_$source zd z0 z1 z2 z3 z4 z5 z6 z7 z8 z9 z10 z11 z12 z13 z14 z15
  alter $source acmag = 0
end
.endc

.end
