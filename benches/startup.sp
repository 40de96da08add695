bias start-up from a fast and a slow supply ramp

* fast copy, 1 us ramp
vramp1 vdd1 0 pwl(0 0 0.1u 0 1.1u {vdd})
vsense1 vdd1 vb1 0
xbias1 nb1 0 vb1 0 bias
* preamp tails, 34 x 30/1, drains near 0.5 V through the load
xtails1 dt1 nb1 0 0 sky130_fd_pr__nfet_01v8 w=1020 l=1 nf=34 ad=147.9 as=147.9 pd=1057 ps=1057
rtails1 vdd1 dt1 510
* folder tails, 20 of four 16/1 in series-parallel, 80 devices on NB as in the folders
xfold1a df1 nb1 sf1a 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold1b sf1a nb1 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold1c df1 nb1 sf1c 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold1d sf1c nb1 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
rfold1 vdd1 df1 1.6k
* fine amplifier tails, 96 x 3.6/1 (four in each first stage, two in each latch driver), drains near 0.7 V
xamp1 da1 nb1 0 0 sky130_fd_pr__nfet_01v8 w=345.6 l=1 nf=96 ad=50.11 as=50.11 pd=359.4 ps=359.4
ramp1 vdd1 da1 1.27k

* slow copy, 1 ms ramp
vramp2 vdd2 0 pwl(0 0 0.1u 0 1000.1u {vdd})
vsense2 vdd2 vb2 0
xbias2 nb2 0 vb2 0 bias
xtails2 dt2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=1020 l=1 nf=34 ad=147.9 as=147.9 pd=1057 ps=1057
rtails2 vdd2 dt2 510
xfold2a df2 nb2 sf2a 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold2b sf2a nb2 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold2c df2 nb2 sf2c 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold2d sf2c nb2 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
rfold2 vdd2 df2 1.6k
xamp2 da2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=345.6 l=1 nf=96 ad=50.11 as=50.11 pd=359.4 ps=359.4
ramp2 vdd2 da2 1.27k

* reference copy, forced on: full supply from the start and the core gate set high, so that it
* settles in the loop's on-state whatever its start-up branch does
vdd3 vdd3 0 {vdd}
vsense3 vdd3 vb3 0
xbias3 nb3 0 vb3 0 bias
xtails3 dt3 nb3 0 0 sky130_fd_pr__nfet_01v8 w=1020 l=1 nf=34 ad=147.9 as=147.9 pd=1057 ps=1057
rtails3 vdd3 dt3 510
xfold3a df3 nb3 sf3a 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold3b sf3a nb3 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold3c df3 nb3 sf3c 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold3d sf3c nb3 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
rfold3 vdd3 df3 1.6k
xamp3 da3 nb3 0 0 sky130_fd_pr__nfet_01v8 w=345.6 l=1 nf=96 ad=50.11 as=50.11 pd=359.4 ps=359.4
ramp3 vdd3 da3 1.27k
.ic v(xbias3.ng)={vdd/2} v(vb3)={vdd} v(vdd3)={vdd}

* power-down copy: full supply, PD high from the start and released at 1 us
vdd4 vdd4 0 {vdd}
vsense4 vdd4 vb4 0
vpd4 pd4 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xbias4 nb4 pd4 vb4 0 bias
xtails4 dt4 nb4 0 0 sky130_fd_pr__nfet_01v8 w=1020 l=1 nf=34 ad=147.9 as=147.9 pd=1057 ps=1057
rtails4 vdd4 dt4 510
xfold4a df4 nb4 sf4a 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold4b sf4a nb4 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold4c df4 nb4 sf4c 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xfold4d sf4c nb4 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
rfold4 vdd4 df4 1.6k
xamp4 da4 nb4 0 0 sky130_fd_pr__nfet_01v8 w=345.6 l=1 nf=96 ad=50.11 as=50.11 pd=359.4 ps=359.4
ramp4 vdd4 da4 1.27k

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

* release from power-down: the copy's own supply current just before PD falls, and its settling from the
* middle of the PD edge
let ipd = i(vdd4)
let release = 1.005u
let before = (time gt 0.9u) * (time lt 1u)
let pd_supply_ua = 1e6 * abs(mean(ipd * before) / mean(before))
let nb_pd_mv = 1e3 * vecmax(v(nb4) * before)
let ib4 = i(vsense4)
let final_pd = ib4[n - 1]
let outside4 = abs(ib4 - final_pd) gt (0.02 * final_pd)
let after4 = time gt release
let settle_pd = vecmax(time * outside4 * after4) - release
let ok_pd = 1
if abs(final_pd - forced) > band * forced
  let ok_pd = 0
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
let settle_pd_us = 1e6 * tran1.settle_pd
if tran1.ok_pd = 0
  let settle_pd_us = 1000
end
let final_pd_ua = tran1.final_pd * 1e6
let pd_supply_ua = tran1.pd_supply_ua
let nb_pd_mv = tran1.nb_pd_mv
print forced_ua final_ua final_slow_ua final_pd_ua
print settle_fast_us settle_slow_us settle_pd_us settle_us
print pd_supply_ua nb_pd_mv
.endc
.end
