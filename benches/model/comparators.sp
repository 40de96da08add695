quefold model block: offsets of the 16 fine comparators, the amplifier stages from a .dc and the latches from a slow ramp
.include ../../cells/fine_amp_array.spice

* The amplifier stages are static, so one .dc of the cyclic pattern gives every comparator's zero crossing at
* the second-stage outputs, and with it the stages' offset and gain at that crossing. A clocked ramp over the
* whole pattern at a fine step would take thousands of clocks. The latches are ramped on their own through
* 15 kohm, the second stage's load, at that stage's output common mode, and quefold/comparators.py divides
* each latch's offset by its own chain's gain and adds the two.

* comparators ahead of the bias and the folder, so that their mismatch draws do not move when those blocks'
* netlists change
xamps inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15
+ inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15
+ ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10 ap11 ap12 ap13 ap14 ap15
+ an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 an11 an12 an13 an14 an15 nb vdd 0 fine_amp_array
xfine0 lp0 ln0 CLK f0 fineb0 vdd 0 latch
xfine1 lp1 ln1 CLK f1 fineb1 vdd 0 latch
xfine2 lp2 ln2 CLK f2 fineb2 vdd 0 latch
xfine3 lp3 ln3 CLK f3 fineb3 vdd 0 latch
xfine4 lp4 ln4 CLK f4 fineb4 vdd 0 latch
xfine5 lp5 ln5 CLK f5 fineb5 vdd 0 latch
xfine6 lp6 ln6 CLK f6 fineb6 vdd 0 latch
xfine7 lp7 ln7 CLK f7 fineb7 vdd 0 latch
xfine8 lp8 ln8 CLK f8 fineb8 vdd 0 latch
xfine9 lp9 ln9 CLK f9 fineb9 vdd 0 latch
xfine10 lp10 ln10 CLK f10 fineb10 vdd 0 latch
xfine11 lp11 ln11 CLK f11 fineb11 vdd 0 latch
xfine12 lp12 ln12 CLK f12 fineb12 vdd 0 latch
xfine13 lp13 ln13 CLK f13 fineb13 vdd 0 latch
xfine14 lp14 ln14 CLK f14 fineb14 vdd 0 latch
xfine15 lp15 ln15 CLK f15 fineb15 vdd 0 latch

* bias, and a folder with balanced inputs that sets the ring's common mode at this corner. Both are
* switched off after the operating point and replaced by sources at their values, because with the bias
* loop in the circuit every .dc point at slow_cold needs gmin stepping, which took the sweep to 4 minutes.
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
xbias bias 0 supply 0 bias
vgate gate 0 {vdd - 0.3}
xfolder gate gate gate gate gate gate gate gate gate gate fp fn bias supply 0 folder
vnb nb 0 0.7
vring ring 0 1.3

* fine signal j is amplitude sin(pi (8 - j) / 16 + vd / amplitude), the pattern of benches/latch_offset.sp,
* so that the averaging between the stages sees f16 = -f0 as in the ring. Only the folder's common mode is
* taken, so its own mismatch does not reach the comparators as an input.
vamplitude amplitude 0 59.7m
vd vd 0 0
bp0 sp0 0 v = v(ring) + v(amplitude) / 2 * sin(pi * 8 / 16 + v(vd) / v(amplitude))
bn0 sn0 0 v = v(ring) - v(amplitude) / 2 * sin(pi * 8 / 16 + v(vd) / v(amplitude))
bp1 sp1 0 v = v(ring) + v(amplitude) / 2 * sin(pi * 7 / 16 + v(vd) / v(amplitude))
bn1 sn1 0 v = v(ring) - v(amplitude) / 2 * sin(pi * 7 / 16 + v(vd) / v(amplitude))
bp2 sp2 0 v = v(ring) + v(amplitude) / 2 * sin(pi * 6 / 16 + v(vd) / v(amplitude))
bn2 sn2 0 v = v(ring) - v(amplitude) / 2 * sin(pi * 6 / 16 + v(vd) / v(amplitude))
bp3 sp3 0 v = v(ring) + v(amplitude) / 2 * sin(pi * 5 / 16 + v(vd) / v(amplitude))
bn3 sn3 0 v = v(ring) - v(amplitude) / 2 * sin(pi * 5 / 16 + v(vd) / v(amplitude))
bp4 sp4 0 v = v(ring) + v(amplitude) / 2 * sin(pi * 4 / 16 + v(vd) / v(amplitude))
bn4 sn4 0 v = v(ring) - v(amplitude) / 2 * sin(pi * 4 / 16 + v(vd) / v(amplitude))
bp5 sp5 0 v = v(ring) + v(amplitude) / 2 * sin(pi * 3 / 16 + v(vd) / v(amplitude))
bn5 sn5 0 v = v(ring) - v(amplitude) / 2 * sin(pi * 3 / 16 + v(vd) / v(amplitude))
bp6 sp6 0 v = v(ring) + v(amplitude) / 2 * sin(pi * 2 / 16 + v(vd) / v(amplitude))
bn6 sn6 0 v = v(ring) - v(amplitude) / 2 * sin(pi * 2 / 16 + v(vd) / v(amplitude))
bp7 sp7 0 v = v(ring) + v(amplitude) / 2 * sin(pi * 1 / 16 + v(vd) / v(amplitude))
bn7 sn7 0 v = v(ring) - v(amplitude) / 2 * sin(pi * 1 / 16 + v(vd) / v(amplitude))
bp8 sp8 0 v = v(ring) + v(amplitude) / 2 * sin(pi * 0 / 16 + v(vd) / v(amplitude))
bn8 sn8 0 v = v(ring) - v(amplitude) / 2 * sin(pi * 0 / 16 + v(vd) / v(amplitude))
bp9 sp9 0 v = v(ring) + v(amplitude) / 2 * sin(pi * -1 / 16 + v(vd) / v(amplitude))
bn9 sn9 0 v = v(ring) - v(amplitude) / 2 * sin(pi * -1 / 16 + v(vd) / v(amplitude))
bp10 sp10 0 v = v(ring) + v(amplitude) / 2 * sin(pi * -2 / 16 + v(vd) / v(amplitude))
bn10 sn10 0 v = v(ring) - v(amplitude) / 2 * sin(pi * -2 / 16 + v(vd) / v(amplitude))
bp11 sp11 0 v = v(ring) + v(amplitude) / 2 * sin(pi * -3 / 16 + v(vd) / v(amplitude))
bn11 sn11 0 v = v(ring) - v(amplitude) / 2 * sin(pi * -3 / 16 + v(vd) / v(amplitude))
bp12 sp12 0 v = v(ring) + v(amplitude) / 2 * sin(pi * -4 / 16 + v(vd) / v(amplitude))
bn12 sn12 0 v = v(ring) - v(amplitude) / 2 * sin(pi * -4 / 16 + v(vd) / v(amplitude))
bp13 sp13 0 v = v(ring) + v(amplitude) / 2 * sin(pi * -5 / 16 + v(vd) / v(amplitude))
bn13 sn13 0 v = v(ring) - v(amplitude) / 2 * sin(pi * -5 / 16 + v(vd) / v(amplitude))
bp14 sp14 0 v = v(ring) + v(amplitude) / 2 * sin(pi * -6 / 16 + v(vd) / v(amplitude))
bn14 sn14 0 v = v(ring) - v(amplitude) / 2 * sin(pi * -6 / 16 + v(vd) / v(amplitude))
bp15 sp15 0 v = v(ring) + v(amplitude) / 2 * sin(pi * -7 / 16 + v(vd) / v(amplitude))
bn15 sn15 0 v = v(ring) - v(amplitude) / 2 * sin(pi * -7 / 16 + v(vd) / v(amplitude))

* about 2 kohm of ring behind every input
rinp0 sp0 inp0 2k
rinn0 sn0 inn0 2k
rinp1 sp1 inp1 2k
rinn1 sn1 inn1 2k
rinp2 sp2 inp2 2k
rinn2 sn2 inn2 2k
rinp3 sp3 inp3 2k
rinn3 sn3 inn3 2k
rinp4 sp4 inp4 2k
rinn4 sn4 inn4 2k
rinp5 sp5 inp5 2k
rinn5 sn5 inn5 2k
rinp6 sp6 inp6 2k
rinn6 sn6 inn6 2k
rinp7 sp7 inp7 2k
rinn7 sn7 inn7 2k
rinp8 sp8 inp8 2k
rinn8 sn8 inn8 2k
rinp9 sp9 inp9 2k
rinn9 sn9 inn9 2k
rinp10 sp10 inp10 2k
rinn10 sn10 inn10 2k
rinp11 sp11 inp11 2k
rinn11 sn11 inn11 2k
rinp12 sp12 inp12 2k
rinn12 sn12 inn12 2k
rinp13 sp13 inp13 2k
rinn13 sn13 inn13 2k
rinp14 sp14 inp14 2k
rinn14 sn14 inn14 2k
rinp15 sp15 inp15 2k
rinn15 sn15 inn15 2k

* latch inputs, each at its own second stage's output common mode from the .dc
vramp ramp 0 pwl(0 -24m 25n -24m 1945n 24m)
vcm0 cm0 0 1.6
blp0 slp0 0 v = v(cm0) + v(ramp) / 2
bln0 sln0 0 v = v(cm0) - v(ramp) / 2
rlp0 slp0 lp0 15k
rln0 sln0 ln0 15k
vcm1 cm1 0 1.6
blp1 slp1 0 v = v(cm1) + v(ramp) / 2
bln1 sln1 0 v = v(cm1) - v(ramp) / 2
rlp1 slp1 lp1 15k
rln1 sln1 ln1 15k
vcm2 cm2 0 1.6
blp2 slp2 0 v = v(cm2) + v(ramp) / 2
bln2 sln2 0 v = v(cm2) - v(ramp) / 2
rlp2 slp2 lp2 15k
rln2 sln2 ln2 15k
vcm3 cm3 0 1.6
blp3 slp3 0 v = v(cm3) + v(ramp) / 2
bln3 sln3 0 v = v(cm3) - v(ramp) / 2
rlp3 slp3 lp3 15k
rln3 sln3 ln3 15k
vcm4 cm4 0 1.6
blp4 slp4 0 v = v(cm4) + v(ramp) / 2
bln4 sln4 0 v = v(cm4) - v(ramp) / 2
rlp4 slp4 lp4 15k
rln4 sln4 ln4 15k
vcm5 cm5 0 1.6
blp5 slp5 0 v = v(cm5) + v(ramp) / 2
bln5 sln5 0 v = v(cm5) - v(ramp) / 2
rlp5 slp5 lp5 15k
rln5 sln5 ln5 15k
vcm6 cm6 0 1.6
blp6 slp6 0 v = v(cm6) + v(ramp) / 2
bln6 sln6 0 v = v(cm6) - v(ramp) / 2
rlp6 slp6 lp6 15k
rln6 sln6 ln6 15k
vcm7 cm7 0 1.6
blp7 slp7 0 v = v(cm7) + v(ramp) / 2
bln7 sln7 0 v = v(cm7) - v(ramp) / 2
rlp7 slp7 lp7 15k
rln7 sln7 ln7 15k
vcm8 cm8 0 1.6
blp8 slp8 0 v = v(cm8) + v(ramp) / 2
bln8 sln8 0 v = v(cm8) - v(ramp) / 2
rlp8 slp8 lp8 15k
rln8 sln8 ln8 15k
vcm9 cm9 0 1.6
blp9 slp9 0 v = v(cm9) + v(ramp) / 2
bln9 sln9 0 v = v(cm9) - v(ramp) / 2
rlp9 slp9 lp9 15k
rln9 sln9 ln9 15k
vcm10 cm10 0 1.6
blp10 slp10 0 v = v(cm10) + v(ramp) / 2
bln10 sln10 0 v = v(cm10) - v(ramp) / 2
rlp10 slp10 lp10 15k
rln10 sln10 ln10 15k
vcm11 cm11 0 1.6
blp11 slp11 0 v = v(cm11) + v(ramp) / 2
bln11 sln11 0 v = v(cm11) - v(ramp) / 2
rlp11 slp11 lp11 15k
rln11 sln11 ln11 15k
vcm12 cm12 0 1.6
blp12 slp12 0 v = v(cm12) + v(ramp) / 2
bln12 sln12 0 v = v(cm12) - v(ramp) / 2
rlp12 slp12 lp12 15k
rln12 sln12 ln12 15k
vcm13 cm13 0 1.6
blp13 slp13 0 v = v(cm13) + v(ramp) / 2
bln13 sln13 0 v = v(cm13) - v(ramp) / 2
rlp13 slp13 lp13 15k
rln13 sln13 ln13 15k
vcm14 cm14 0 1.6
blp14 slp14 0 v = v(cm14) + v(ramp) / 2
bln14 sln14 0 v = v(cm14) - v(ramp) / 2
rlp14 slp14 lp14 15k
rln14 sln14 ln14 15k
vcm15 cm15 0 1.6
blp15 slp15 0 v = v(cm15) + v(ramp) / 2
bln15 sln15 0 v = v(cm15) - v(ramp) / 2
rlp15 slp15 lp15 15k
rln15 sln15 ln15 15k

.include ../clock.sp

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

* a 1 ns step limit with trtol=1 keeps the ramp near a minute and a half at slow_cold, and gave the same 16
* latch offsets there as a 100 ps limit. The default trtol had moved two thresholds of the earlier ramp at tt
* by one step.
.options trtol=1

.control
* bias and ring common mode
save v(bias) v(fp) v(fn)
op
let bias = v(bias)
let common = (v(fp) + v(fn)) / 2
set bias_level = "$&bias"
set ring_level = "$&common"
alter vnb dc = $bias_level
alter vring dc = $ring_level
alter vsupply dc = 0

* chain: each comparator's rising zero crossing within a quarter period of its ideal place, where its
* input crosses zero at vd = -amplitude pi (8 - j) / 16
save v(amplitude) v(vd) v(ap0) v(an0) v(ap1) v(an1) v(ap2) v(an2) v(ap3) v(an3) v(ap4) v(an4) v(ap5) v(an5) v(ap6) v(an6) v(ap7) v(an7) v(ap8) v(an8) v(ap9) v(an9) v(ap10) v(an10) v(ap11) v(an11) v(ap12) v(an12) v(ap13) v(an13) v(ap14) v(an14) v(ap15) v(an15)
* 2 mV steps: every crossing lies near an inflection of the pattern, and against 1 mV steps the stage
* offsets moved by under 1 uV and the gains by 0.2% at slow_cold, and the sweep took 96 s against 139 s
dc vd -190m 190m 2m
let amplitude = v(amplitude)[0]
if pi * amplitude > 190m
  echo "error: the sweep does not cover a whole period of the pattern"
end
let amplitude_mv = 1e3 * amplitude
print amplitude_mv
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let out = v(ap$i) - v(an$i)
  let rate = deriv(out)
  let middle = (v(ap$i) + v(an$i)) / 2
  let ideal = -amplitude * pi * (8 - $i) / 16
  let low = ideal - amplitude * pi / 2
  let high = ideal + amplitude * pi / 2
  set lower = "$&low"
  set upper = "$&high"
  meas dc cross$i when out = 0 rise = 1 from = $lower to = $upper
  let crossing = cross$i
  set place = "$&crossing"
  meas dc slope$i find rate at = $place
  meas dc common$i find middle at = $place
  let phase = pi * (8 - $i) / 16 + crossing / amplitude
  let stage_offset_mv$i = 1e3 * amplitude * sin(phase)
  let gain_vv$i = slope$i / cos(phase)
  print stage_offset_mv$i gain_vv$i
  let level = common$i
  set latch_level = "$&level"
  alter vcm$i dc = $latch_level
end

* latches: the first decision high belongs to the last edge before the output rises, and the threshold lies
* within the half step below that edge's input. A rise at the 25 ns edge, still at the ramp's start, leaves
* the offset unbounded below, so it fails the run as a latch that never rises does.
save v(ramp) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(vdd)
tran 100p 1955n 0 1n
let start = -24m
let step = 0.5m
let ramp_start_mv = 1e3 * start
let ramp_step_mv = 1e3 * step
let ramp_steps = 96
print ramp_start_mv ramp_step_mv ramp_steps
let half = v(vdd)[0] / 2
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran rise$i when v(f$i) = $&half rise = 1 from = 20n
  let edge$i = 5n + 20n * floor((rise$i - 5n) / 20n)
  if edge$i < 40n
    echo "error: fine latch $i decided high at the start of the ramp"
  end
  let latch_offset_mv$i = 1e3 * (start + step * (edge$i - 25n) / 20n - step / 2)
  print latch_offset_mv$i
end
.endc
.end
