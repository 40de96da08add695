quefold static transfer through the analog chain
.include ../cells/preamp_array.spice
.include ../cells/quefold.spice
.include ../cells/fine_amp_array.spice

.include supplies.sp

* differential input about the ladder midpoint
vsweep vx 0 0
vcommon cm 0 1.2
binp inp 0 v = v(cm) + v(vx) / 2
binn inn 0 v = v(cm) - v(vx) / 2
rinp inp VINP 50
rinn inn VINN 50

* the latch inputs are gates, so in dc the ring carries no load
xdut VINP VINN VREFP VREFN n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ t08 t16 t24 nb 0 vdd 0 quefold_analog

* both amplifier stages on the ring, so that the crossings after the averaging can be read too
xamps n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10 ap11 ap12 ap13 ap14 ap15
+ an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 an11 an12 an13 an14 an15 nb vdd 0 fine_amp_array

.control
set wr_singlescale
set wr_vecnames
save v(vx) v(n00) v(n01) v(n02) v(n03) v(n04) v(n05) v(n06) v(n07) v(n08) v(n09) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31)
save v(ap0) v(an0) v(ap1) v(an1) v(ap2) v(an2) v(ap3) v(an3) v(ap4) v(an4) v(ap5) v(an5) v(ap6) v(an6) v(ap7) v(an7) v(ap8) v(an8) v(ap9) v(an9) v(ap10) v(an10) v(ap11) v(an11) v(ap12) v(an12) v(ap13) v(an13) v(ap14) v(an14) v(ap15) v(an15)

* nominal common mode, then 20 mV above it
set common = 1.2
foreach table static.txt static_cm.txt
  alter vcommon dc = $common
  dc vsweep -0.6 0.6 5m
  let vd = v(vx)
  let f0 = v(n00) - v(n16)
  let f1 = v(n01) - v(n17)
  let f2 = v(n02) - v(n18)
  let f3 = v(n03) - v(n19)
  let f4 = v(n04) - v(n20)
  let f5 = v(n05) - v(n21)
  let f6 = v(n06) - v(n22)
  let f7 = v(n07) - v(n23)
  let f8 = v(n08) - v(n24)
  let f9 = v(n09) - v(n25)
  let f10 = v(n10) - v(n26)
  let f11 = v(n11) - v(n27)
  let f12 = v(n12) - v(n28)
  let f13 = v(n13) - v(n29)
  let f14 = v(n14) - v(n30)
  let f15 = v(n15) - v(n31)
  wrdata $table vd f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
  if $common = 1.2
    let a0 = v(ap0) - v(an0)
    let a1 = v(ap1) - v(an1)
    let a2 = v(ap2) - v(an2)
    let a3 = v(ap3) - v(an3)
    let a4 = v(ap4) - v(an4)
    let a5 = v(ap5) - v(an5)
    let a6 = v(ap6) - v(an6)
    let a7 = v(ap7) - v(an7)
    let a8 = v(ap8) - v(an8)
    let a9 = v(ap9) - v(an9)
    let a10 = v(ap10) - v(an10)
    let a11 = v(ap11) - v(an11)
    let a12 = v(ap12) - v(an12)
    let a13 = v(ap13) - v(an13)
    let a14 = v(ap14) - v(an14)
    let a15 = v(ap15) - v(an15)
    wrdata static_amp.txt vd a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
  end
  set common = 1.22
end
.endc

.end
