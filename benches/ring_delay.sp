quefold interpolation ring delay spread with the four folders in quadrature and the fine amplifiers as load
.include ../cells/bias.spice
.include ../cells/folder.spice
.include ../cells/interp_ring.spice
.include ../cells/fine_amp.spice
.include ../cells/latch_driver.spice
.include ../cells/fine_amp_array.spice

.include supplies.sp

* folders with balanced inputs at the array's output common mode. The model bench's array run at tt
* reads (OP7 + ON7) / 2 = 1.472 V over its whole sweep, 0.33 V under VDD
xbias nb 0 vdd 0 bias
vlevel cp 0 {vdd - 0.33}
xfold0 cp cp cp cp cp cp cp cp cp cp n00 n16 nb vdd 0 folder
xfold1 cp cp cp cp cp cp cp cp cp cp n04 n20 nb vdd 0 folder
xfold2 cp cp cp cp cp cp cp cp cp cp n08 n24 nb vdd 0 folder
xfold3 cp cp cp cp cp cp cp cp cp cp n12 n28 nb vdd 0 folder

* folder outputs to the ring, 150 um each
cwire_n00 n00 0 23f
cwire_n04 n04 0 23f
cwire_n08 n08 0 23f
cwire_n12 n12 0 23f
cwire_n16 n16 0 23f
cwire_n20 n20 0 23f
cwire_n24 n24 0 23f
cwire_n28 n28 0 23f

xring n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 0 interp_ring

* ring nodes down to the fine amplifiers, 20 um each
cdrop_n00 n00 0 3f
cdrop_n01 n01 0 3f
cdrop_n02 n02 0 3f
cdrop_n03 n03 0 3f
cdrop_n04 n04 0 3f
cdrop_n05 n05 0 3f
cdrop_n06 n06 0 3f
cdrop_n07 n07 0 3f
cdrop_n08 n08 0 3f
cdrop_n09 n09 0 3f
cdrop_n10 n10 0 3f
cdrop_n11 n11 0 3f
cdrop_n12 n12 0 3f
cdrop_n13 n13 0 3f
cdrop_n14 n14 0 3f
cdrop_n15 n15 0 3f
cdrop_n16 n16 0 3f
cdrop_n17 n17 0 3f
cdrop_n18 n18 0 3f
cdrop_n19 n19 0 3f
cdrop_n20 n20 0 3f
cdrop_n21 n21 0 3f
cdrop_n22 n22 0 3f
cdrop_n23 n23 0 3f
cdrop_n24 n24 0 3f
cdrop_n25 n25 0 3f
cdrop_n26 n26 0 3f
cdrop_n27 n27 0 3f
cdrop_n28 n28 0 3f
cdrop_n29 n29 0 3f
cdrop_n30 n30 0 3f
cdrop_n31 n31 0 3f

xamps n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10 ap11 ap12 ap13 ap14 ap15
+ an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 an11 an12 an13 an14 an15 nb vdd 0 fine_amp_array

* fold currents, each folder 45 degrees behind the one before
iin0 n16 n00 dc 0 ac 10u 0
iin1 n20 n04 dc 0 ac 10u -45
iin2 n24 n08 dc 0 ac 10u -90
iin3 n28 n12 dc 0 ac 10u -135

.control
save v(n00) v(n01) v(n02) v(n03) v(n04) v(n05) v(n06) v(n07) v(n08) v(n09) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31)

* 153 MHz is the fine signals' rate at the near-Nyquist sine's steepest point. Three points, because
* ngspice's ac lin 2 runs its first frequency alone
ac lin 3 1.53meg 153meg

* delay of each fine signal from its phase change between the first and last frequencies
let span = 2 * pi * real(frequency[2] - frequency[0])
let phase0 = cph(v(n00) - v(n16))
let phase1 = cph(v(n01) - v(n17))
let phase2 = cph(v(n02) - v(n18))
let phase3 = cph(v(n03) - v(n19))
let phase4 = cph(v(n04) - v(n20))
let phase5 = cph(v(n05) - v(n21))
let phase6 = cph(v(n06) - v(n22))
let phase7 = cph(v(n07) - v(n23))
let phase8 = cph(v(n08) - v(n24))
let phase9 = cph(v(n09) - v(n25))
let phase10 = cph(v(n10) - v(n26))
let phase11 = cph(v(n11) - v(n27))
let phase12 = cph(v(n12) - v(n28))
let phase13 = cph(v(n13) - v(n29))
let phase14 = cph(v(n14) - v(n30))
let phase15 = cph(v(n15) - v(n31))
let delay0 = 1e12 * real(phase0[0] - phase0[2]) / span
let delay1 = 1e12 * real(phase1[0] - phase1[2]) / span
let delay2 = 1e12 * real(phase2[0] - phase2[2]) / span
let delay3 = 1e12 * real(phase3[0] - phase3[2]) / span
let delay4 = 1e12 * real(phase4[0] - phase4[2]) / span
let delay5 = 1e12 * real(phase5[0] - phase5[2]) / span
let delay6 = 1e12 * real(phase6[0] - phase6[2]) / span
let delay7 = 1e12 * real(phase7[0] - phase7[2]) / span
let delay8 = 1e12 * real(phase8[0] - phase8[2]) / span
let delay9 = 1e12 * real(phase9[0] - phase9[2]) / span
let delay10 = 1e12 * real(phase10[0] - phase10[2]) / span
let delay11 = 1e12 * real(phase11[0] - phase11[2]) / span
let delay12 = 1e12 * real(phase12[0] - phase12[2]) / span
let delay13 = 1e12 * real(phase13[0] - phase13[2]) / span
let delay14 = 1e12 * real(phase14[0] - phase14[2]) / span
let delay15 = 1e12 * real(phase15[0] - phase15[2]) / span
compose delays values $&delay0 $&delay1 $&delay2 $&delay3 $&delay4 $&delay5 $&delay6 $&delay7 $&delay8 $&delay9 $&delay10 $&delay11 $&delay12 $&delay13 $&delay14 $&delay15
let delay_spread_ps = vecmax(delays) - vecmin(delays)
let delay_mean_ps = mean(delays)
print delays
echo "delay_spread_ps = $&delay_spread_ps"
echo "delay_mean_ps = $&delay_mean_ps"
.endc

.end
