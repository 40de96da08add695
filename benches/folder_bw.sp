quefold folder bandwidth, pair 0 of folder 0 driven, with the ring and the fine amplifiers as its load
.include ../cells/bias.spice
.include ../cells/preamp.spice
.include ../cells/folder.spice
.include ../cells/interp_ring.spice
.include ../cells/fine_amp.spice
.include ../cells/latch_driver.spice
.include ../cells/fine_amp_array.spice

vdd vdd 0 {vdd}
xbias nb 0 vdd 0 bias

* the array's output common mode, from a balanced preamp at the ladder's midpoint. At tt it reads
* about VDD - 0.33 V, as the model bench's array sweep does (1.472 V, the mean of (OP7 + ON7) / 2).
vmid mid 0 1.2
xreplica mid mid mid mid rp rn nb vdd 0 preamp
bcommon level 0 v = (v(rp) + v(rn)) / 2

* pair 0 driven through 3 kohm a side, the other pairs balanced, and every input with 84 fF. This drive is
* slower than a preamp output (about 2 kohm with its averaging neighbours, and a 63 fF line), so the row
* keeps the conditions that its schematic figure was taken in
vdrive drive 0 dc 0 ac 1
ep0 sp0 level drive 0 0.5
en0 sn0 level drive 0 -0.5
rp0 sp0 ip0 3k
rn0 sn0 in0 3k
rp1 level ip1 3k
rn1 level in1 3k
rp2 level ip2 3k
rn2 level in2 3k
rp3 level ip3 3k
rn3 level in3 3k
rp4 level ip4 3k
rn4 level in4 3k
cp0 ip0 0 84f
cn0 in0 0 84f
cp1 ip1 0 84f
cn1 in1 0 84f
cp2 ip2 0 84f
cn2 in2 0 84f
cp3 ip3 0 84f
cn3 in3 0 84f
cp4 ip4 0 84f
cn4 in4 0 84f
xfold0 ip0 ip1 ip2 ip3 ip4 in0 in1 in2 in3 in4 n00 n16 nb vdd 0 folder

* folders 1 to 3 balanced
rlevel level cp 3k
xfold1 cp cp cp cp cp cp cp cp cp cp n04 n20 nb vdd 0 folder
xfold2 cp cp cp cp cp cp cp cp cp cp n08 n24 nb vdd 0 folder
xfold3 cp cp cp cp cp cp cp cp cp cp n12 n28 nb vdd 0 folder

* folder outputs up to the ring, 150 um each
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
cwire_n01 n01 0 3f
cwire_n02 n02 0 3f
cwire_n03 n03 0 3f
cwire_n05 n05 0 3f
cwire_n06 n06 0 3f
cwire_n07 n07 0 3f
cwire_n09 n09 0 3f
cwire_n10 n10 0 3f
cwire_n11 n11 0 3f
cwire_n13 n13 0 3f
cwire_n14 n14 0 3f
cwire_n15 n15 0 3f
cwire_n17 n17 0 3f
cwire_n18 n18 0 3f
cwire_n19 n19 0 3f
cwire_n21 n21 0 3f
cwire_n22 n22 0 3f
cwire_n23 n23 0 3f
cwire_n25 n25 0 3f
cwire_n26 n26 0 3f
cwire_n27 n27 0 3f
cwire_n29 n29 0 3f
cwire_n30 n30 0 3f
cwire_n31 n31 0 3f
cdrop_n00 n00 0 3f
cdrop_n04 n04 0 3f
cdrop_n08 n08 0 3f
cdrop_n12 n12 0 3f
cdrop_n16 n16 0 3f
cdrop_n20 n20 0 3f
cdrop_n24 n24 0 3f
cdrop_n28 n28 0 3f

xamps n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10 ap11 ap12 ap13 ap14 ap15
+ an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 an11 an12 an13 an14 an15 nb vdd 0 fine_amp_array

.control
save v(level) v(n00) v(n16)
op
let input_common_v = v(level)
print input_common_v

ac dec 100 1meg 10g
let response = abs(v(n00) - v(n16))
let edge = response[0] / sqrt(2)
meas ac f3db when response = $&edge fall = 1
let bandwidth_mhz = f3db / 1e6
print bandwidth_mhz
.endc

.end
