quefold model block: pairs of four folders one at a time, and the folder's output network
.include ../supplies.sp

* the array's output common mode at this corner, from the array block
xbias nb 0 vdd 0 bias
vlevel level 0 {common}

* each pair's differential input about that common mode, shared by the four folders, each of which takes
* it through its own 3 kohm, about the array's output resistance
vu0 u0 0 0
vu1 u1 0 0
vu2 u2 0 0
vu3 u3 0 0
vu4 u4 0 0
bp0 sp0 0 v = v(level) + v(u0) / 2
bn0 sn0 0 v = v(level) - v(u0) / 2
bp1 sp1 0 v = v(level) + v(u1) / 2
bn1 sn1 0 v = v(level) - v(u1) / 2
bp2 sp2 0 v = v(level) + v(u2) / 2
bn2 sn2 0 v = v(level) - v(u2) / 2
bp3 sp3 0 v = v(level) + v(u3) / 2
bn3 sn3 0 v = v(level) - v(u3) / 2
bp4 sp4 0 v = v(level) + v(u4) / 2
bn4 sn4 0 v = v(level) - v(u4) / 2

* folder 0
rp00 sp0 ip00 3k
rn00 sn0 in00 3k
rp01 sp1 ip01 3k
rn01 sn1 in01 3k
rp02 sp2 ip02 3k
rn02 sn2 in02 3k
rp03 sp3 ip03 3k
rn03 sn3 in03 3k
rp04 sp4 ip04 3k
rn04 sn4 in04 3k
xdut0 ip00 ip01 ip02 ip03 ip04 in00 in01 in02 in03 in04 fp0 fn0 nb vdd 0 folder

* folder 1
rp10 sp0 ip10 3k
rn10 sn0 in10 3k
rp11 sp1 ip11 3k
rn11 sn1 in11 3k
rp12 sp2 ip12 3k
rn12 sn2 in12 3k
rp13 sp3 ip13 3k
rn13 sn3 in13 3k
rp14 sp4 ip14 3k
rn14 sn4 in14 3k
xdut1 ip10 ip11 ip12 ip13 ip14 in10 in11 in12 in13 in14 fp1 fn1 nb vdd 0 folder

* folder 2
rp20 sp0 ip20 3k
rn20 sn0 in20 3k
rp21 sp1 ip21 3k
rn21 sn1 in21 3k
rp22 sp2 ip22 3k
rn22 sn2 in22 3k
rp23 sp3 ip23 3k
rn23 sn3 in23 3k
rp24 sp4 ip24 3k
rn24 sn4 in24 3k
xdut2 ip20 ip21 ip22 ip23 ip24 in20 in21 in22 in23 in24 fp2 fn2 nb vdd 0 folder

* folder 3
rp30 sp0 ip30 3k
rn30 sn0 in30 3k
rp31 sp1 ip31 3k
rn31 sn1 in31 3k
rp32 sp2 ip32 3k
rn32 sn2 in32 3k
rp33 sp3 ip33 3k
rn33 sn3 in33 3k
rp34 sp4 ip34 3k
rn34 sn4 in34 3k
xdut3 ip30 ip31 ip32 ip33 ip34 in30 in31 in32 in33 in34 fp3 fn3 nb vdd 0 folder

* test current into folder 0's outputs for the ac run
iinj fn0 fp0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(u0) v(u1) v(u2) v(u3) v(u4) v(fp0) v(fn0) v(fp1) v(fn1) v(fp2) v(fn2) v(fp3) v(fn3)

* pairs below the swept one held high, those above held low, as in the chain at that pair's crossing. The
* 20 mV step halves the run at slow_cold, where every point needs gmin stepping, and moved no fitted phase
* by 0.1 uV against 10 mV at tt.
foreach pair 0 1 2 3 4
  foreach other 0 1 2 3 4
    if $other < $pair
      alter vu$other dc = 0.65
    else
      alter vu$other dc = -0.65
    end
  end
  dc vu$pair -0.7 0.7 20m
  let u = v(u$pair)
  let out0 = v(fp0) - v(fn0)
  let out1 = v(fp1) - v(fn1)
  let out2 = v(fp2) - v(fn2)
  let out3 = v(fp3) - v(fn3)
  wrdata pair$pair u out0 out1 out2 out3
end

* output network with every pair balanced
foreach other 0 1 2 3 4
  alter vu$other dc = 0
end
alter iinj acmag = 1
ac lin 1 1k 1k
let z = real(v(fp0) - v(fn0))
wrdata network z
.endc

.end
