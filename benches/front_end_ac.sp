quefold front end small-signal response at the top end transition
.include ../cells/preamp_array.spice
.include ../cells/fine_amp_array.spice
.include ../cells/latch_array.spice
.include ../cells/quefold.spice

.include supplies.sp

* input held at t63 through the 50 ohm sources, clock low so every latch sits in reset
.param vt63 = {0.5 - 1 / 64}
vinp inp 0 dc {1.2 + vt63 / 2} ac 0.5
vinn inn 0 dc {1.2 - vt63 / 2} ac -0.5
rinp inp VINP 50
rinn inn VINN 50
vclk CLK 0 0
vpd PD 0 0
xdut VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 vdd 0 quefold
* t63 lies between preamps 14 and 15 (folders 2 and 3), on ring node 11 and fine signal 11. Each stage's
* response is taken from the pins and scaled to its own gain at 1 MHz, so gain_STAGE is the share of the
* input's amplitude that reaches it at 24.5 MHz, and peak_loss_lsb what the near-Nyquist peaks lose at the
* latch drivers
.control
save v(VINP) v(VINN) v(xdut.xanalog.OP14) v(xdut.xanalog.ON14) v(xdut.xanalog.OP15) v(xdut.xanalog.ON15)
+ v(xdut.N08) v(xdut.N24) v(xdut.N12) v(xdut.N28) v(xdut.N11) v(xdut.N27)
+ v(xdut.xlatches.xamps.mp11) v(xdut.xlatches.xamps.mn11) v(xdut.xlatches.ap11) v(xdut.xlatches.an11)
ac dec 50 1meg 2g
let pins = v(VINP) - v(VINN)
let h_pre14 = (v(xdut.xanalog.OP14) - v(xdut.xanalog.ON14)) / pins
let m_pre14 = mag(h_pre14) / mag(h_pre14[0])
let h_pre15 = (v(xdut.xanalog.OP15) - v(xdut.xanalog.ON15)) / pins
let m_pre15 = mag(h_pre15) / mag(h_pre15[0])
let h_fold2 = (v(xdut.N08) - v(xdut.N24)) / pins
let m_fold2 = mag(h_fold2) / mag(h_fold2[0])
let h_fold3 = (v(xdut.N12) - v(xdut.N28)) / pins
let m_fold3 = mag(h_fold3) / mag(h_fold3[0])
let h_ring = (v(xdut.N11) - v(xdut.N27)) / pins
let m_ring = mag(h_ring) / mag(h_ring[0])
let h_first = (v(xdut.xlatches.xamps.mp11) - v(xdut.xlatches.xamps.mn11)) / pins
let m_first = mag(h_first) / mag(h_first[0])
let h_driver = (v(xdut.xlatches.ap11) - v(xdut.xlatches.an11)) / pins
let m_driver = mag(h_driver) / mag(h_driver[0])

meas ac bw_pre14_hz when m_pre14 = 0.7071068 fall = 1
meas ac gain_pre14 find m_pre14 at = 24.5meg
meas ac bw_pre15_hz when m_pre15 = 0.7071068 fall = 1
meas ac gain_pre15 find m_pre15 at = 24.5meg
meas ac bw_fold2_hz when m_fold2 = 0.7071068 fall = 1
meas ac gain_fold2 find m_fold2 at = 24.5meg
meas ac bw_fold3_hz when m_fold3 = 0.7071068 fall = 1
meas ac gain_fold3 find m_fold3 at = 24.5meg
meas ac bw_ring_hz when m_ring = 0.7071068 fall = 1
meas ac gain_ring find m_ring at = 24.5meg
meas ac bw_first_hz when m_first = 0.7071068 fall = 1
meas ac gain_first find m_first at = 24.5meg
meas ac bw_driver_hz when m_driver = 0.7071068 fall = 1
meas ac gain_driver find m_driver at = 24.5meg
let peak_loss_lsb = 32 * (1 - gain_driver)
print peak_loss_lsb
.endc

.end
