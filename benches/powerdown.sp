quefold supply current in power-down
.include ../cells/preamp_array.spice
.include ../cells/fine_amp_array.spice
.include ../cells/latch_array.spice
.include ../cells/quefold.spice

.include supplies.sp
.include clock.sp

* code 20 held at the input
vinp VINP 0 1.110156
vinn VINN 0 1.289844

* five clocks of conversion, so that every latch has decided, then power-down from 100 ns. An operating
* point taken with PD high would leave the SR latches at their balance point, where their output
* inverters conduct.
vpd PD 0 pwl(0 0 99.5n 0 100.5n {vdd})
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold

.options klu

.control
set wr_singlescale
save i(vdd) i(vrefp) v(F0) v(F1) v(F2) v(F3) v(F4) v(F5) v(F6) v(F7) v(F8) v(F9) v(F10) v(F11) v(F12) v(F13)
+ v(F14) v(F15) v(C0) v(C1) v(C2) v(xdut.NB)
tran 1n 4u

* the window starts late, because a node that only a weak device pulls (the start-up pull-up's
* 0.2 uA, for one) takes microseconds to reach its power-down level
meas tran vdd_current avg i(vdd) from=3u to=4u
meas tran ref_current avg i(vrefp) from=3u to=4u
meas tran nb_level avg v(xdut.NB) from=3u to=4u
let pd_vdd_ua = -1e6 * vdd_current
let pd_ref_ua = -1e6 * ref_current
let pd_nb_mv = 1e3 * nb_level

* latch outputs held at a rail
let n = length(time)
let supply = @vdd[dc]
let undecided = 0
foreach out F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2
  let level = v($out)[n - 1]
  if level > 0.2
    if level < supply - 0.2
      let undecided = undecided + 1
    end
  end
end
print pd_vdd_ua pd_ref_ua pd_nb_mv undecided
.endc

.end
