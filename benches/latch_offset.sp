quefold comparator offset from a slow ramp at the ring's common mode

* bias, and a folder with balanced inputs that sets the ring's common mode at this corner
vdd vdd 0 {vdd}
xbias nb vdd 0 bias
vgate gate 0 {vdd - 0.3}
xfolder gate gate gate gate gate gate gate gate gate gate fp fn nb vdd 0 folder

* -10 mV to +10 mV over 100 clocks, about 2 kohm of ring behind each input. Only the folder's common
* mode is taken, because its own mismatch must not reach the comparator as an input.
vramp vd 0 pwl(0 -10m 25n -10m 2025n 10m)
binp sp 0 v = (v(fp) + v(fn)) / 2 + v(vd) / 2
binn sn 0 v = (v(fp) + v(fn)) / 2 - v(vd) / 2
rinp sp inp 2k
rinn sn inn 2k

* the coarse latch against the mid tap, at the input common mode, over eight times the range
vcommon cm 0 1.2
bcinp cinp 0 v = v(cm) + 4 * v(vd)
bcinn cinn 0 v = v(cm) - 4 * v(vd)
rcinp cinp cp 50
rcinn cinn cn 50

.include clock.sp

* fine comparator, amplifier and latch, and a coarse latch
xamp inp inn ap an nb vdd 0 fine_amp
xfine ap an CLK q qb vdd 0 latch
xcoarse cp cn cm cm CLK cq cqb vdd 0 latch4

.control
save v(vd) v(q) v(cq) v(CLK) v(vdd)
tran 100p 2045n

* the first decision high belongs to the last edge before the output rises, and the threshold lies
* within the half step below that edge's input. The search starts after the first decision, because
* a latch that powers up high would otherwise rise at once.
let half = v(vdd)[0] / 2
meas tran fine_rise when v(q) = $&half rise = 1 from = 20n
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
