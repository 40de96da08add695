bias start-up from a fast and a slow supply ramp

* fast copy, 1 us ramp
vramp1 vdd1 0 pwl(0 0 0.1u 0 1.1u {vdd})
vsense1 vdd1 vb1 0
xbias1 nb1 vb1 0 bias
* preamp tails, 34 x 20/1, drains near 0.5 V through the load
xtails1 dt1 nb1 0 0 sky130_fd_pr__nfet_01v8 w=680 l=1 nf=34 ad=98.6 as=98.6 pd=704.7 ps=704.7
rtails1 vdd1 dt1 750
* folder tails, 20 x 16/1
xfold1 df1 nb1 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
rfold1 vdd1 df1 1.6k
* fine amplifier tails, 96 x 3.6/1 (four in each first stage, two in each latch driver), drains near 0.7 V
xamp1 da1 nb1 0 0 sky130_fd_pr__nfet_01v8 w=345.6 l=1 nf=96 ad=50.11 as=50.11 pd=359.4 ps=359.4
ramp1 vdd1 da1 1.27k

* slow copy, 1 ms ramp
vramp2 vdd2 0 pwl(0 0 0.1u 0 1000.1u {vdd})
vsense2 vdd2 vb2 0
xbias2 nb2 vb2 0 bias
xtails2 dt2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=680 l=1 nf=34 ad=98.6 as=98.6 pd=704.7 ps=704.7
rtails2 vdd2 dt2 750
xfold2 df2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
rfold2 vdd2 df2 1.6k
xamp2 da2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=345.6 l=1 nf=96 ad=50.11 as=50.11 pd=359.4 ps=359.4
ramp2 vdd2 da2 1.27k

* reference copy, forced on: full supply from the start and the core gate set high, so that it
* settles in the loop's on-state whatever its start-up branch does
vdd3 vdd3 0 {vdd}
vsense3 vdd3 vb3 0
xbias3 nb3 vb3 0 bias
xtails3 dt3 nb3 0 0 sky130_fd_pr__nfet_01v8 w=680 l=1 nf=34 ad=98.6 as=98.6 pd=704.7 ps=704.7
rtails3 vdd3 dt3 750
xfold3 df3 nb3 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
rfold3 vdd3 df3 1.6k
xamp3 da3 nb3 0 0 sky130_fd_pr__nfet_01v8 w=345.6 l=1 nf=96 ad=50.11 as=50.11 pd=359.4 ps=359.4
ramp3 vdd3 da3 1.27k
.ic v(xbias3.ng)={vdd/2} v(vb3)={vdd} v(vdd3)={vdd}

.control
set wr_singlescale

* a ramped copy that started ends within 5 % of the forced copy at the same corner. One that did not
* start sits at its leakage level, far outside.
let band = 0.05

tran 5n 40u uic
let ib = i(vsense1)
let n = length(ib)
let final = ib[n - 1]
let forced = i(vsense3)[n - 1]
let t90 = 0.1u + 0.9u
let outside = abs(ib - final) gt (0.02 * final)
let after = time gt t90
let tlast = vecmax(time * outside * after)
let settle_fast = tlast - t90
if settle_fast < 0
  let settle_fast = 0
end
let ok_fast = 1
if abs(final - forced) > band * forced
  let ok_fast = 0
end

tran 100n 1040u uic
let ib = i(vsense2)
let n = length(ib)
let final = ib[n - 1]
let t90 = 0.1u + 900u
let outside = abs(ib - final) gt (0.02 * final)
let after = time gt t90
let tlast = vecmax(time * outside * after)
let settle_slow = tlast - t90
if settle_slow < 0
  let settle_slow = 0
end
let ok_slow = 1
if abs(final - tran1.forced) > tran1.band * tran1.forced
  let ok_slow = 0
end

let settle_us = 1e6 * tran1.settle_fast
if settle_slow > tran1.settle_fast
  let settle_us = 1e6 * settle_slow
end
if tran1.ok_fast * ok_slow = 0
  let settle_us = 1000
end
let forced_ua = tran1.forced * 1e6
let final_ua = tran1.final * 1e6
let final_slow_ua = final * 1e6
let settle_fast_us = 1e6 * tran1.settle_fast
let settle_slow_us = 1e6 * settle_slow
print forced_ua final_ua final_slow_ua
print settle_fast_us settle_slow_us settle_us
.endc
.end
