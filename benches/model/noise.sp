quefold model block: noise of the analog chain and of the fine latch, from .noise
.include ../../cells/fine_amp_array.spice

* ngspice has no periodic noise analysis, so every figure here is an estimate from small-signal noise about
* an operating point. The chain's figure is the rms noise at one comparator's second-stage output, the
* latch input, from 10 kHz to 100 GHz with the latches in reset as its load, divided by the dc gain from the
* converter input, so it holds both amplifier stages and the averaging between them.
* It leaves out noise below 10 kHz, which a record of a few thousand samples sees as offset, and the latch's
* own averaging over its window. The latch's figure is the noise of its input pair at its mean current,
* integrated over its integration window as measured in a transient, and referred to the latch input.

.include ../supplies.sp
.include ../clock.sp
.include ../../cells/quefold.spice

* chain input about the ladder midpoint. The 50 ohm belong to the source, so their noise is left out.
vx vx 0 dc 0 ac 1
vcommon cm 0 1.2
binp inp 0 v = v(cm) + v(vx) / 2
binn inn 0 v = v(cm) - v(vx) / 2
rinp inp VINP 50 noisy=0
rinn inn VINN 50 noisy=0

xchain VINP VINN VREFP VREFN n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ t08 t16 t24 nb 0 vdd 0 quefold_analog

* both fine amplifier stages with the averaging between them, as in the latch array
xamps n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10 ap11 ap12 ap13 ap14 ap15
+ an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 an11 an12 an13 an14 an15 nb vdd 0 fine_amp_array

* fine latches in reset, the state in which the amplifiers settle before each edge
vreset reset 0 0
rreset reset clkr 50
xfine0 ap0 an0 clkr f0 fineb0 vdd 0 latch
xfine1 ap1 an1 clkr f1 fineb1 vdd 0 latch
xfine2 ap2 an2 clkr f2 fineb2 vdd 0 latch
xfine3 ap3 an3 clkr f3 fineb3 vdd 0 latch
xfine4 ap4 an4 clkr f4 fineb4 vdd 0 latch
xfine5 ap5 an5 clkr f5 fineb5 vdd 0 latch
xfine6 ap6 an6 clkr f6 fineb6 vdd 0 latch
xfine7 ap7 an7 clkr f7 fineb7 vdd 0 latch
xfine8 ap8 an8 clkr f8 fineb8 vdd 0 latch
xfine9 ap9 an9 clkr f9 fineb9 vdd 0 latch
xfine10 ap10 an10 clkr f10 fineb10 vdd 0 latch
xfine11 ap11 an11 clkr f11 fineb11 vdd 0 latch
xfine12 ap12 an12 clkr f12 fineb12 vdd 0 latch
xfine13 ap13 an13 clkr f13 fineb13 vdd 0 latch
xfine14 ap14 an14 clkr f14 fineb14 vdd 0 latch
xfine15 ap15 an15 clkr f15 fineb15 vdd 0 latch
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

* a separate fine latch at the second stage's output common mode, through that stage's 15 kohm load,
* clocked once at 5 ns. 5 mV apart is about 1 mV at the ring through both stages.
vd vd 0 5m
bpl spl 0 v = (v(ap12) + v(an12)) / 2 + v(vd) / 2
bnl snl 0 v = (v(ap12) + v(an12)) / 2 - v(vd) / 2
rpl spl apl 15k
rnl snl anl 15k
xlatchl apl anl CLK ql qbl vdd 0 latch
cql ql 0 15f
cqbl qbl 0 15f

* replica of one device of the latch's input pair, set to the pair's mean current over the integration
* window. The latch never holds that current at dc, because its drains fall as it integrates.
vrgate rgate 0 dc 1.5 ac 1
rrdrain vdd rdrain 1k noisy=0
xreplica rdrain rgate rsource 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
ireplica rsource 0 100u
creplica rsource 0 1u

* KLU gives wrong .noise results
.options sparse

.control
set wr_singlescale
set wr_vecnames

* operating point at t32
op
let offset32 = v(ap12) - v(an12)
let vthp = abs(@m.xlatchl.xm5.msky130_fd_pr__pfet_01v8[vth])
let common_in = (v(apl) + v(anl)) / 2
let resized = abs(@m.xlatchl.xm1.msky130_fd_pr__nfet_01v8[w] - @m.xreplica.msky130_fd_pr__nfet_01v8[w]) + abs(@m.xlatchl.xm1.msky130_fd_pr__nfet_01v8[l] - @m.xreplica.msky130_fd_pr__nfet_01v8[l])
if resized > 1n
  echo "error: the replica no longer matches the latch's input pair"
end
set offset32 = "$&offset32"
set vthp = "$&vthp"
set common_in = "$&common_in"

* integration window, from the clock edge until the outputs' common mode has fallen by the pmos
* threshold and regeneration takes over, and the pair's mean current in it
save v(CLK) v(xlatchl.outa) v(xlatchl.outb) v(vdd) @m.xlatchl.xm0.msky130_fd_pr__nfet_01v8[id]
tran 10p 8n 0 50p
let half = v(vdd)[0] / 2
let regeneration = v(vdd)[0] - $vthp
let common = (v(xlatchl.outa) + v(xlatchl.outb)) / 2
let tail = @m.xlatchl.xm0.msky130_fd_pr__nfet_01v8[id]
meas tran edge when v(CLK) = $&half rise = 1 from = 3n
meas tran regenerates when common = $&regeneration fall = 1 from = $&edge
meas tran tail_mean avg tail from = $&edge to = $&regenerates
let window = regenerates - edge
let pair_current = tail_mean / 2
set window = "$&window"
set pair_current = "$&pair_current"

* chain gain and noise at t32, with the input moved onto the crossing
save all
ac lin 1 10k 10k
let gain32 = real((v(ap12) - v(an12)) / v(vx))
let vx32 = 0 - ($offset32) / gain32
set vx32 = "$&vx32"
alter vx dc = $vx32
noise v(ap12, an12) vx dec 20 10k 100G
let total = onoise_total
set total = "$&total"
setplot previous
let gain_t32_vv = onoise_spectrum[0] / inoise_spectrum[0]
let noise_front_t32_mv = 1e3 * $total / gain_t32_vv
let t32_lsb = $vx32 / 15.625m
print t32_lsb gain_t32_vv noise_front_t32_mv
wrdata noise_t32.txt onoise_spectrum inoise_spectrum

* latch: both pair devices' input-referred noise through the window's sinc squared, the response of
* integrating the pair's current over the window
alter vrgate dc = $common_in
alter ireplica dc = $pair_current
noise v(rdrain) vrgate dec 20 10k 100G
setplot previous
let argument = pi * frequency * $window
let weighted = 2 * inoise_spectrum^2 * (sin(argument) / argument)^2
let variance = integ(weighted)
let latch_noise_mv = 1e3 * sqrt(variance[length(variance) - 1])
let latch_window_ps = 1e12 * $window
let latch_current_ua = 1e6 * $pair_current
let latch_density_nv = 1e9 * sqrt(2) * inoise_spectrum[100]
print latch_window_ps latch_current_ua latch_density_nv latch_noise_mv

* chain gain and noise at t34
alter vx dc = 31.25m
op
let offset34 = v(ap14) - v(an14)
set offset34 = "$&offset34"
ac lin 1 10k 10k
let gain34 = real((v(ap14) - v(an14)) / v(vx))
let vx34 = 31.25m - ($offset34) / gain34
set vx34 = "$&vx34"
alter vx dc = $vx34
noise v(ap14, an14) vx dec 20 10k 100G
let total = onoise_total
set total = "$&total"
setplot previous
let gain_t34_vv = onoise_spectrum[0] / inoise_spectrum[0]
let noise_front_t34_mv = 1e3 * $total / gain_t34_vv
let t34_lsb = $vx34 / 15.625m
print t34_lsb gain_t34_vv noise_front_t34_mv
wrdata noise_t34.txt onoise_spectrum inoise_spectrum
.endc
.end
