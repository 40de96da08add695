* index maps of the converter, written once here
*   ladder taps      Tj = VCM + (j - 16) LSB, T00 is VREFN and T32 is VREFP
*   preamp i         REFP = T(2i+2), REFN = T(30-2i), crossing at t(4i+4); the dummy on T00/T32 crosses at t0
*   folder m         pairs 0..3 on preamps m, m+4, m+8, m+12; pair 4 held at VREFN/VREFP (m = 0..2) or the dummy swapped (m = 3)
*   ring nodes       N00 N04 N08 N12 = FP of folders 0..3, N16 N20 N24 N28 = FN of folders 0..3
*   fine signal j    N(j) against N(j+16), latch output Fj, crossings at t_k with (k - 4) mod 16 = j
*   coarse latch k   VINP/VINN against T08/T24, T16/T16, T24/T08, outputs C0 C1 C2 at t16, t32, t48
.subckt quefold_analog VINP VINN VREFP VREFN N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15
+ N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 T08 T16 T24 NB PD VDD VSS

* references and bias
xladder VREFP VREFN T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 VSS ladder
xbias NB PD VDD VSS bias
* wires between blocks, 0.15 fF/um as extracted on the array's tap tracks, lengths from the floorplan in
* the design notes
* bias to the folders and fine amplifiers, 550 um
cwire_nb NB VSS 83f
* coarse taps from the ladder under the array up to the coarse latches, 310, 460 and 620 um
cwire_t08 T08 VSS 46f
cwire_t16 T16 VSS 69f
cwire_t24 T24 VSS 93f
* even taps, one 10 um drop from the ladder row into the array
cwire_t02 T02 VSS 2f
cwire_t04 T04 VSS 2f
cwire_t06 T06 VSS 2f
cwire_t10 T10 VSS 2f
cwire_t12 T12 VSS 2f
cwire_t14 T14 VSS 2f
cwire_t18 T18 VSS 2f
cwire_t20 T20 VSS 2f
cwire_t22 T22 VSS 2f
cwire_t26 T26 VSS 2f
cwire_t28 T28 VSS 2f
cwire_t30 T30 VSS 2f

* averaged preamps with the moebius closure
xarray VINP VINN VREFN T02 T04 T06 T08 T10 T12 T14 T16 T18 T20 T22 T24 T26 T28 T30 VREFP
+ OP0 OP1 OP2 OP3 OP4 OP5 OP6 OP7 OP8 OP9 OP10 OP11 OP12 OP13 OP14 OP15
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15
+ DP DN NB VDD VSS preamp_array

* array outputs to the folders above the row's centre. Every line is drawn 420 um long, the length of the
* longest, so that every preamp output carries the same load and delay
cwire_dp DP VSS 63f
cwire_dn DN VSS 63f
cwire_op0 OP0 VSS 63f
cwire_on0 ON0 VSS 63f
cwire_op1 OP1 VSS 63f
cwire_on1 ON1 VSS 63f
cwire_op2 OP2 VSS 63f
cwire_on2 ON2 VSS 63f
cwire_op3 OP3 VSS 63f
cwire_on3 ON3 VSS 63f
cwire_op4 OP4 VSS 63f
cwire_on4 ON4 VSS 63f
cwire_op5 OP5 VSS 63f
cwire_on5 ON5 VSS 63f
cwire_op6 OP6 VSS 63f
cwire_on6 ON6 VSS 63f
cwire_op7 OP7 VSS 63f
cwire_on7 ON7 VSS 63f
cwire_op8 OP8 VSS 63f
cwire_on8 ON8 VSS 63f
cwire_op9 OP9 VSS 63f
cwire_on9 ON9 VSS 63f
cwire_op10 OP10 VSS 63f
cwire_on10 ON10 VSS 63f
cwire_op11 OP11 VSS 63f
cwire_on11 ON11 VSS 63f
cwire_op12 OP12 VSS 63f
cwire_on12 ON12 VSS 63f
cwire_op13 OP13 VSS 63f
cwire_on13 ON13 VSS 63f
cwire_op14 OP14 VSS 63f
cwire_on14 ON14 VSS 63f
cwire_op15 OP15 VSS 63f
cwire_on15 ON15 VSS 63f

* folders
xfold0 OP0 OP4 OP8 OP12 VREFN ON0 ON4 ON8 ON12 VREFP N00 N16 NB VDD VSS folder
xfold1 OP1 OP5 OP9 OP13 VREFN ON1 ON5 ON9 ON13 VREFP N04 N20 NB VDD VSS folder
xfold2 OP2 OP6 OP10 OP14 VREFN ON2 ON6 ON10 ON14 VREFP N08 N24 NB VDD VSS folder
xfold3 OP3 OP7 OP11 OP15 DN ON3 ON7 ON11 ON15 DP N12 N28 NB VDD VSS folder

* folder outputs to the ring over them, each drawn 150 um long
cwire_n00 N00 VSS 23f
cwire_n04 N04 VSS 23f
cwire_n08 N08 VSS 23f
cwire_n12 N12 VSS 23f
cwire_n16 N16 VSS 23f
cwire_n20 N20 VSS 23f
cwire_n24 N24 VSS 23f
cwire_n28 N28 VSS 23f

* interpolation
xring N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15
+ N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 VSS interp_ring

.ends

.subckt quefold VINP VINN VREFP VREFN CLK PD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 VDD VSS

xanalog VINP VINN VREFP VREFN N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15
+ N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 T08 T16 T24 NB PD VDD VSS quefold_analog

* ring nodes down to the fine amplifiers under them, 20 um each
cwire_n00 N00 VSS 3f
cwire_n01 N01 VSS 3f
cwire_n02 N02 VSS 3f
cwire_n03 N03 VSS 3f
cwire_n04 N04 VSS 3f
cwire_n05 N05 VSS 3f
cwire_n06 N06 VSS 3f
cwire_n07 N07 VSS 3f
cwire_n08 N08 VSS 3f
cwire_n09 N09 VSS 3f
cwire_n10 N10 VSS 3f
cwire_n11 N11 VSS 3f
cwire_n12 N12 VSS 3f
cwire_n13 N13 VSS 3f
cwire_n14 N14 VSS 3f
cwire_n15 N15 VSS 3f
cwire_n16 N16 VSS 3f
cwire_n17 N17 VSS 3f
cwire_n18 N18 VSS 3f
cwire_n19 N19 VSS 3f
cwire_n20 N20 VSS 3f
cwire_n21 N21 VSS 3f
cwire_n22 N22 VSS 3f
cwire_n23 N23 VSS 3f
cwire_n24 N24 VSS 3f
cwire_n25 N25 VSS 3f
cwire_n26 N26 VSS 3f
cwire_n27 N27 VSS 3f
cwire_n28 N28 VSS 3f
cwire_n29 N29 VSS 3f
cwire_n30 N30 VSS 3f
cwire_n31 N31 VSS 3f

* comparators
xlatches N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15
+ N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31
+ VINP VINN T08 T24 T16 T16 T24 T08 CLK
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 NB PD VDD VSS latch_array

* input from the array's pins on to the coarse latches, 460 um
cwire_vinp VINP VSS 69f
cwire_vinn VINN VSS 69f

.ends
