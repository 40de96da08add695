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

* slow copy, 1 ms ramp
vramp2 vdd2 0 pwl(0 0 0.1u 0 1000.1u {vdd})
vsense2 vdd2 vb2 0
xbias2 nb2 vb2 0 bias
xtails2 dt2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=680 l=1 nf=34 ad=98.6 as=98.6 pd=704.7 ps=704.7
rtails2 vdd2 dt2 750
xfold2 df2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=320 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
rfold2 vdd2 df2 1.6k

* kelvin temperature for the band
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.control
set wr_singlescale

* the bias block draws 41.9 uA at tt, and the constant-gm law I = 2 (1 - 1/sqrt(K))^2 / (mu Cox W/L Rs^2)
* scales it with the mobility, as (T / 300.15 K)^1.5. The tt, slow_cold and fast_hot runs lie within
* 4 % of that law, so a final current outside +-20 % of it means the loop did not start.
let band = 0.2

tran 5n 40u uic
let tk = v(tk)[0]
let expected = 41.9u * (tk / 300.15)^1.5
let ib = i(vsense1)
let n = length(ib)
let final = ib[n - 1]
let t90 = 0.1u + 0.9u
let outside = abs(ib - final) gt (0.02 * final)
let after = time gt t90
let tlast = vecmax(time * outside * after)
let settle_fast = tlast - t90
if settle_fast < 0
  let settle_fast = 0
end
let final_ua = final * 1e6
let ok_fast = 1
if abs(final - expected) > band * expected
  let ok_fast = 0
end

tran 100n 1040u uic
let band = 0.2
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
let final_slow_ua = final * 1e6
let ok_slow = 1
if abs(final - tran1.expected) > band * tran1.expected
  let ok_slow = 0
end

let settle_us = 1e6 * tran1.settle_fast
if settle_slow > tran1.settle_fast
  let settle_us = 1e6 * settle_slow
end
if tran1.ok_fast * ok_slow = 0
  let settle_us = 1000
end
let expected_ua = tran1.expected * 1e6
let settle_fast_us = 1e6 * tran1.settle_fast
let settle_slow_us = 1e6 * settle_slow
print expected_ua settle_fast_us settle_slow_us
let final_ua = tran1.final_ua
print final_ua final_slow_ua settle_us
.endc
.end
