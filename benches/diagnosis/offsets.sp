quefold fine comparator offsets in the converter, at mid-scale, through the probes
.include ../../cells/preamp_array.spice
.include ../../cells/latch_array.spice
.include ../../cells/quefold.spice
.include quefold_probe.sp

.include ../supplies.sp
.include ../clock.sp
.include cancel.inc

* input held at mid-scale
vinp inp 0 1.2
vinn inn 0 1.2
rinp inp VINP 50
rinn inn VINN 50

* -10 mV to +10 mV over 50 clocks at every amplifier, once its ring differential is cancelled
vramp RAMP 0 pwl(0 -10m 25n -10m 1025n 10m)

xdut VINP VINN VREFP VREFN CLK F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 RAMP vdd 0 quefold_probe

.options klu

.control
* ring differentials, then cancelled at every amplifier
op
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ring = v(xdut.xp$j) - v(xdut.xn$j)
  let half = ring / 2
  alter v.xdut.vsn$j dc = $&half
  let half = -ring / 2
  alter v.xdut.vsp$j dc = $&half
  let ring_mv = 1e3 * ring
  echo "ring_mv $j" $&ring_mv
end

* amplifier offsets and gains, latches held in reset
dc vramp -10m 10m 0.25m
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let out = v(xdut.xlatches.ap$j) - v(xdut.xlatches.an$j)
  meas dc zero when out = 0
  meas dc above find out at = 2m
  meas dc below find out at = -2m
  let amp_mv = 1e3 * zero
  let gain = (above - below) / 4m
  echo "amp_mv $j" $&amp_mv "gain $j" $&gain
end

* comparator offsets from the first decision high, within the half step below that edge's ramp
save v(F0) v(F1) v(F2) v(F3) v(F4) v(F5) v(F6) v(F7) v(F8) v(F9) v(F10) v(F11) v(F12) v(F13) v(F14) v(F15) v(CLK) v(vdd)
tran 200p 1045n
let half = v(vdd)[0] / 2
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran rise when v(F$j) = $&half rise = 1 from = 20n
  let edge = 5n + 20n * floor((rise - 5n) / 20n)
  let total = -10m + 20m * (edge - 25n) / 1000n - 200u
  let total_mv = 1e3 * total
  echo "total_mv $j" $&total_mv
  echo .param cancel$j = $&total >> cancel_measured.inc
end
.endc

.end
