quefold model block: interpolation ring weights with its four folders and the fine amplifiers
.include ../../cells/fine_amp_array.spice
.include ../supplies.sp

* folders with balanced inputs at the array's output common mode, from the array block
xbias nb 0 vdd 0 bias
vlevel level 0 {common}
rlevel level cp 3k
xfold0 cp cp cp cp cp cp cp cp cp cp n00 n16 nb vdd 0 folder
xfold1 cp cp cp cp cp cp cp cp cp cp n04 n20 nb vdd 0 folder
xfold2 cp cp cp cp cp cp cp cp cp cp n08 n24 nb vdd 0 folder
xfold3 cp cp cp cp cp cp cp cp cp cp n12 n28 nb vdd 0 folder

xring n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 0 interp_ring

* the fine amplifiers' first stage as the ring's load
xamps n00 n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10 ap11 ap12 ap13 ap14 ap15
+ an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 an11 an12 an13 an14 an15 nb vdd 0 fine_amp_array

* test currents into each folder's outputs, one at a time
iinj0 n16 n00 dc 0 ac 0
iinj1 n20 n04 dc 0 ac 0
iinj2 n24 n08 dc 0 ac 0
iinj3 n28 n12 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(n00) v(n01) v(n02) v(n03) v(n04) v(n05) v(n06) v(n07) v(n08) v(n09) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31)
foreach folder 0 1 2 3
  alter iinj$folder acmag = 1
  ac lin 1 1k 1k
  let w0 = real(v(n00) - v(n16))
  let w1 = real(v(n01) - v(n17))
  let w2 = real(v(n02) - v(n18))
  let w3 = real(v(n03) - v(n19))
  let w4 = real(v(n04) - v(n20))
  let w5 = real(v(n05) - v(n21))
  let w6 = real(v(n06) - v(n22))
  let w7 = real(v(n07) - v(n23))
  let w8 = real(v(n08) - v(n24))
  let w9 = real(v(n09) - v(n25))
  let w10 = real(v(n10) - v(n26))
  let w11 = real(v(n11) - v(n27))
  let w12 = real(v(n12) - v(n28))
  let w13 = real(v(n13) - v(n29))
  let w14 = real(v(n14) - v(n30))
  let w15 = real(v(n15) - v(n31))
  wrdata weights$folder w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
  alter iinj$folder acmag = 0
end
.endc

.end
