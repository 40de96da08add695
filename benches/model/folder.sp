quefold model block: folder pairs one at a time, and the folder's output network
.include ../supplies.sp

* the array's output common mode at this corner, from the array block
xbias nb vdd 0 bias
vlevel level 0 {common}

* each pair's differential input about that common mode, through about the array's output resistance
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
rp0 sp0 ip0 3k
rn0 sn0 in0 3k
rp1 sp1 ip1 3k
rn1 sn1 in1 3k
rp2 sp2 ip2 3k
rn2 sn2 in2 3k
rp3 sp3 ip3 3k
rn3 sn3 in3 3k
rp4 sp4 ip4 3k
rn4 sn4 in4 3k

xdut ip0 ip1 ip2 ip3 ip4 in0 in1 in2 in3 in4 fp fn nb vdd 0 folder

* test current into the outputs for the ac run
iinj fn fp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(u0) v(u1) v(u2) v(u3) v(u4) v(fp) v(fn)

* pairs below the swept one held high, those above held low, as in the chain at that pair's crossing
foreach pair 0 1 2 3 4
  foreach other 0 1 2 3 4
    if $other < $pair
      alter vu$other dc = 0.65
    else
      alter vu$other dc = -0.65
    end
  end
  dc vu$pair -0.7 0.7 10m
  let u = v(u$pair)
  let out = v(fp) - v(fn)
  wrdata pair$pair u out
end

* output network with every pair balanced
foreach other 0 1 2 3 4
  alter vu$other dc = 0
end
alter iinj acmag = 1
ac lin 1 1k 1k
let z = real(v(fp) - v(fn))
wrdata network z
.endc

.end
