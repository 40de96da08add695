quefold comparator offset from a slow ramp at the ring's common mode
.include ../cells/fine_amp_array.spice

* bias, and a folder with balanced inputs that sets the ring's common mode at this corner
vdd vdd 0 {vdd}
xbias nb 0 vdd 0 bias
vgate gate 0 {vdd - 0.3}
xfolder gate gate gate gate gate gate gate gate gate gate fp fn nb vdd 0 folder

* fine signal j is amplitude * sin(pi (8 - j) / 16 + vd / amplitude), so comparator 8 sees vd itself and the
* averaging between the stages sees the cyclic pattern that the ring gives it, f16 = -f0. Neighbours
* lie 11.7 mV apart, the spacing of the flattest crossing at slow_cold. Only the folder's common mode is
* taken, because its own mismatch must not reach the comparators as an input.
.param amplitude = 59.7m
vramp vd 0 pwl(0 -10m 25n -10m 2025n 10m)

binp0 sp0 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * 8 / 16 + v(vd) / amplitude)
binn0 sn0 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * 8 / 16 + v(vd) / amplitude)
binp1 sp1 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * 7 / 16 + v(vd) / amplitude)
binn1 sn1 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * 7 / 16 + v(vd) / amplitude)
binp2 sp2 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * 6 / 16 + v(vd) / amplitude)
binn2 sn2 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * 6 / 16 + v(vd) / amplitude)
binp3 sp3 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * 5 / 16 + v(vd) / amplitude)
binn3 sn3 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * 5 / 16 + v(vd) / amplitude)
binp4 sp4 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * 4 / 16 + v(vd) / amplitude)
binn4 sn4 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * 4 / 16 + v(vd) / amplitude)
binp5 sp5 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * 3 / 16 + v(vd) / amplitude)
binn5 sn5 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * 3 / 16 + v(vd) / amplitude)
binp6 sp6 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * 2 / 16 + v(vd) / amplitude)
binn6 sn6 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * 2 / 16 + v(vd) / amplitude)
binp7 sp7 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * 1 / 16 + v(vd) / amplitude)
binn7 sn7 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * 1 / 16 + v(vd) / amplitude)
binp8 sp8 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * 0 / 16 + v(vd) / amplitude)
binn8 sn8 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * 0 / 16 + v(vd) / amplitude)
binp9 sp9 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * -1 / 16 + v(vd) / amplitude)
binn9 sn9 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * -1 / 16 + v(vd) / amplitude)
binp10 sp10 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * -2 / 16 + v(vd) / amplitude)
binn10 sn10 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * -2 / 16 + v(vd) / amplitude)
binp11 sp11 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * -3 / 16 + v(vd) / amplitude)
binn11 sn11 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * -3 / 16 + v(vd) / amplitude)
binp12 sp12 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * -4 / 16 + v(vd) / amplitude)
binn12 sn12 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * -4 / 16 + v(vd) / amplitude)
binp13 sp13 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * -5 / 16 + v(vd) / amplitude)
binn13 sn13 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * -5 / 16 + v(vd) / amplitude)
binp14 sp14 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * -6 / 16 + v(vd) / amplitude)
binn14 sn14 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * -6 / 16 + v(vd) / amplitude)
binp15 sp15 0 v = (v(fp) + v(fn)) / 2 + amplitude / 2 * sin(pi * -7 / 16 + v(vd) / amplitude)
binn15 sn15 0 v = (v(fp) + v(fn)) / 2 - amplitude / 2 * sin(pi * -7 / 16 + v(vd) / amplitude)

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

* the coarse latch against the mid tap, at the input common mode, over eight times the range
vcommon cm 0 1.2
bcinp cinp 0 v = v(cm) + 4 * v(vd)
bcinn cinn 0 v = v(cm) - 4 * v(vd)
rcinp cinp cp 50
rcinn cinn cn 50

.include clock.sp

* fine comparators, both amplifier stages with the averaging, and a coarse latch
xamps inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15
+ inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15
+ ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10 ap11 ap12 ap13 ap14 ap15
+ an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 an11 an12 an13 an14 an15 nb vdd 0 fine_amp_array
xfine0 ap0 an0 CLK q0 qb0 vdd 0 latch
xfine1 ap1 an1 CLK q1 qb1 vdd 0 latch
xfine2 ap2 an2 CLK q2 qb2 vdd 0 latch
xfine3 ap3 an3 CLK q3 qb3 vdd 0 latch
xfine4 ap4 an4 CLK q4 qb4 vdd 0 latch
xfine5 ap5 an5 CLK q5 qb5 vdd 0 latch
xfine6 ap6 an6 CLK q6 qb6 vdd 0 latch
xfine7 ap7 an7 CLK q7 qb7 vdd 0 latch
xfine8 ap8 an8 CLK q8 qb8 vdd 0 latch
xfine9 ap9 an9 CLK q9 qb9 vdd 0 latch
xfine10 ap10 an10 CLK q10 qb10 vdd 0 latch
xfine11 ap11 an11 CLK q11 qb11 vdd 0 latch
xfine12 ap12 an12 CLK q12 qb12 vdd 0 latch
xfine13 ap13 an13 CLK q13 qb13 vdd 0 latch
xfine14 ap14 an14 CLK q14 qb14 vdd 0 latch
xfine15 ap15 an15 CLK q15 qb15 vdd 0 latch
xcoarse cp cn cm cm CLK cq cqb vdd 0 latch4

.control
save v(vd) v(q8) v(cq) v(CLK) v(vdd)
tran 100p 2045n

* the first decision high belongs to the last edge before the output rises, and the threshold lies
* within the half step below that edge's input. The search starts after the first decision, because
* a latch that powers up high would otherwise rise at once.
let half = v(vdd)[0] / 2
meas tran fine_rise when v(q8) = $&half rise = 1 from = 20n
meas tran coarse_rise when v(cq) = $&half rise = 1 from = 20n
let fine_edge = 5n + 20n * floor((fine_rise - 5n) / 20n)
let coarse_edge = 5n + 20n * floor((coarse_rise - 5n) / 20n)
let offset_mv = 1e3 * (-10m + 20m * (fine_edge - 25n) / 2000n - 100u)
let coarse_offset_mv = 1e3 * 8 * (-10m + 20m * (coarse_edge - 25n) / 2000n - 100u)
let offset_abs_mv = abs(offset_mv)
let decision_ns = 1e9 * (fine_rise - fine_edge)
print offset_mv offset_abs_mv coarse_offset_mv decision_ns
.endc
.end
