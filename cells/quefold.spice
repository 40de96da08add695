* index maps of the converter, written once here
*   ladder taps      Tj = VCM + (j - 16) LSB, T00 is VREFN and T32 is VREFP
*   preamp i         REFP = T(2i+2), REFN = T(30-2i), crossing at t(4i+4); the dummy on T00/T32 crosses at t0
*   folder m         pairs 0..3 on preamps m, m+4, m+8, m+12; pair 4 held at VREFN/VREFP (m = 0..2) or the dummy swapped (m = 3)
*   ring nodes       N00 N04 N08 N12 = FP of folders 0..3, N16 N20 N24 N28 = FN of folders 0..3
*   fine signal j    N(j) against N(j+16), latch output Fj, crossings at t_k with (k - 4) mod 16 = j
*   coarse latch k   VINP/VINN against T08/T24, T16/T16, T24/T08, outputs C0 C1 C2 at t16, t32, t48
.subckt quefold_analog VINP VINN VREFP VREFN N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15
+ N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 T08 T16 T24 NB VDD VSS

* references and bias
xladder VREFP VREFN T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 VSS ladder
xbias NB VDD VSS bias
* bias rail to the 54 tails, and the coarse taps across to the latches
cwire_nb NB VSS 100f
cwire_t08 T08 VSS 10f
cwire_t16 T16 VSS 10f
cwire_t24 T24 VSS 10f

* averaged preamps with the moebius closure
xarray VINP VINN VREFN T02 T04 T06 T08 T10 T12 T14 T16 T18 T20 T22 T24 T26 T28 T30 VREFP
+ OP0 OP1 OP2 OP3 OP4 OP5 OP6 OP7 OP8 OP9 OP10 OP11 OP12 OP13 OP14 OP15
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15
+ DP DN NB VDD VSS preamp_array

* folders
xfold0 OP0 OP4 OP8 OP12 VREFN ON0 ON4 ON8 ON12 VREFP N00 N16 NB VDD VSS folder
xfold1 OP1 OP5 OP9 OP13 VREFN ON1 ON5 ON9 ON13 VREFP N04 N20 NB VDD VSS folder
xfold2 OP2 OP6 OP10 OP14 VREFN ON2 ON6 ON10 ON14 VREFP N08 N24 NB VDD VSS folder
xfold3 OP3 OP7 OP11 OP15 DN ON3 ON7 ON11 ON15 DP N12 N28 NB VDD VSS folder

* interpolation
xring N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15
+ N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 VSS interp_ring

.ends

.subckt quefold VINP VINN VREFP VREFN CLK F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 VDD VSS

xanalog VINP VINN VREFP VREFN N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15
+ N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 T08 T16 T24 NB VDD VSS quefold_analog

* comparators
xlatches N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15
+ N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31
+ VINP VINN T08 T24 T16 T16 T24 T08 CLK
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 NB VDD VSS latch_array

.ends
