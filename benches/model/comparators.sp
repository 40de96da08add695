quefold model block: offsets of the 16 fine comparators from one slow ramp

* bias, and a folder with balanced inputs that sets the ring's common mode at this corner
vdd vdd 0 {vdd}
xbias nb vdd 0 bias
vgate gate 0 {vdd - 0.3}
xfolder gate gate gate gate gate gate gate gate gate gate fp fn nb vdd 0 folder

* -9 mV to +9 mV in 72 clocks of 0.25 mV, after two decisions at -9 mV. Only the folder's common
* mode is taken, so its own mismatch does not reach the comparators as an input.
vramp vd 0 pwl(0 -9m 25n -9m 1465n 9m)
binp sp 0 v = (v(fp) + v(fn)) / 2 + v(vd) / 2
binn sn 0 v = (v(fp) + v(fn)) / 2 - v(vd) / 2

* about 2 kohm of ring behind every input
rinp0 sp inp0 2k
rinn0 sn inn0 2k
rinp1 sp inp1 2k
rinn1 sn inn1 2k
rinp2 sp inp2 2k
rinn2 sn inn2 2k
rinp3 sp inp3 2k
rinn3 sn inn3 2k
rinp4 sp inp4 2k
rinn4 sn inn4 2k
rinp5 sp inp5 2k
rinn5 sn inn5 2k
rinp6 sp inp6 2k
rinn6 sn inn6 2k
rinp7 sp inp7 2k
rinn7 sn inn7 2k
rinp8 sp inp8 2k
rinn8 sn inn8 2k
rinp9 sp inp9 2k
rinn9 sn inn9 2k
rinp10 sp inp10 2k
rinn10 sn inn10 2k
rinp11 sp inp11 2k
rinn11 sn inn11 2k
rinp12 sp inp12 2k
rinn12 sn inn12 2k
rinp13 sp inp13 2k
rinn13 sn inn13 2k
rinp14 sp inp14 2k
rinn14 sn inn14 2k
rinp15 sp inp15 2k
rinn15 sn inn15 2k

.include ../clock.sp

* fine amplifiers
xamp0 inp0 inn0 ap0 an0 nb vdd 0 fine_amp
xamp1 inp1 inn1 ap1 an1 nb vdd 0 fine_amp
xamp2 inp2 inn2 ap2 an2 nb vdd 0 fine_amp
xamp3 inp3 inn3 ap3 an3 nb vdd 0 fine_amp
xamp4 inp4 inn4 ap4 an4 nb vdd 0 fine_amp
xamp5 inp5 inn5 ap5 an5 nb vdd 0 fine_amp
xamp6 inp6 inn6 ap6 an6 nb vdd 0 fine_amp
xamp7 inp7 inn7 ap7 an7 nb vdd 0 fine_amp
xamp8 inp8 inn8 ap8 an8 nb vdd 0 fine_amp
xamp9 inp9 inn9 ap9 an9 nb vdd 0 fine_amp
xamp10 inp10 inn10 ap10 an10 nb vdd 0 fine_amp
xamp11 inp11 inn11 ap11 an11 nb vdd 0 fine_amp
xamp12 inp12 inn12 ap12 an12 nb vdd 0 fine_amp
xamp13 inp13 inn13 ap13 an13 nb vdd 0 fine_amp
xamp14 inp14 inn14 ap14 an14 nb vdd 0 fine_amp
xamp15 inp15 inn15 ap15 an15 nb vdd 0 fine_amp

* fine latches
xfine0 ap0 an0 CLK f0 fineb0 vdd 0 latch
xfine1 ap1 an1 CLK f1 fineb1 vdd 0 latch
xfine2 ap2 an2 CLK f2 fineb2 vdd 0 latch
xfine3 ap3 an3 CLK f3 fineb3 vdd 0 latch
xfine4 ap4 an4 CLK f4 fineb4 vdd 0 latch
xfine5 ap5 an5 CLK f5 fineb5 vdd 0 latch
xfine6 ap6 an6 CLK f6 fineb6 vdd 0 latch
xfine7 ap7 an7 CLK f7 fineb7 vdd 0 latch
xfine8 ap8 an8 CLK f8 fineb8 vdd 0 latch
xfine9 ap9 an9 CLK f9 fineb9 vdd 0 latch
xfine10 ap10 an10 CLK f10 fineb10 vdd 0 latch
xfine11 ap11 an11 CLK f11 fineb11 vdd 0 latch
xfine12 ap12 an12 CLK f12 fineb12 vdd 0 latch
xfine13 ap13 an13 CLK f13 fineb13 vdd 0 latch
xfine14 ap14 an14 CLK f14 fineb14 vdd 0 latch
xfine15 ap15 an15 CLK f15 fineb15 vdd 0 latch

* wire to the encoder
cf0 f0 0 15f
cf1 f1 0 15f
cf2 f2 0 15f
cf3 f3 0 15f
cf4 f4 0 15f
cf5 f5 0 15f
cf6 f6 0 15f
cf7 f7 0 15f
cf8 f8 0 15f
cf9 f9 0 15f
cf10 f10 0 15f
cf11 f11 0 15f
cf12 f12 0 15f
cf13 f13 0 15f
cf14 f14 0 15f
cf15 f15 0 15f

* a 1 ns step limit keeps the run near two minutes at slow_cold. With the default trtol it moved two of the
* 16 thresholds at tt by one ramp step against a 100 ps limit, and trtol=1 brings all of them back.
.options trtol=1

.control
save v(vd) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(vdd)
tran 100p 1475n 0 1n

* the first decision high belongs to the last edge before the output rises, and the threshold lies
* within the half step below that edge's input. A rise at the 25 ns edge, still at the ramp's start,
* leaves the offset unbounded below, so it fails the run as a comparator that never rises does.
let start = -9m
let step = 0.25m
let ramp_start_mv = 1e3 * start
let ramp_step_mv = 1e3 * step
let ramp_steps = 72
print ramp_start_mv ramp_step_mv ramp_steps
let half = v(vdd)[0] / 2
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran rise$i when v(f$i) = $&half rise = 1 from = 20n
  let edge$i = 5n + 20n * floor((rise$i - 5n) / 20n)
  if edge$i < 40n
    echo "error: fine comparator $i decided high at the start of the ramp"
  end
  let offset_mv$i = 1e3 * (start + step * (edge$i - 25n) / 20n - step / 2)
  print offset_mv$i
end
.endc
.end
