.subckt quefold_probe VINP VINN VREFP VREFN CLK F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 RAMP VDD VSS

xanalog VINP VINN VREFP VREFN N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15
+ N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 T08 T16 T24 NB VDD VSS quefold_analog

* ring nodes down to the fine amplifiers, as in quefold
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

* probes, the amplifier of comparator j sees N(j) - N(j+16) + cancel_j + v(RAMP)
* Only ideal sources are added, so a seeded run draws the transistors' mismatch as quefold does.
vsp0 xp0 N00 dc {cancel0 / 2}
esp0 FP0 xp0 RAMP VSS 0.5
vsn0 xn0 N16 dc {-cancel0 / 2}
esn0 FN0 xn0 RAMP VSS -0.5
vsp1 xp1 N01 dc {cancel1 / 2}
esp1 FP1 xp1 RAMP VSS 0.5
vsn1 xn1 N17 dc {-cancel1 / 2}
esn1 FN1 xn1 RAMP VSS -0.5
vsp2 xp2 N02 dc {cancel2 / 2}
esp2 FP2 xp2 RAMP VSS 0.5
vsn2 xn2 N18 dc {-cancel2 / 2}
esn2 FN2 xn2 RAMP VSS -0.5
vsp3 xp3 N03 dc {cancel3 / 2}
esp3 FP3 xp3 RAMP VSS 0.5
vsn3 xn3 N19 dc {-cancel3 / 2}
esn3 FN3 xn3 RAMP VSS -0.5
vsp4 xp4 N04 dc {cancel4 / 2}
esp4 FP4 xp4 RAMP VSS 0.5
vsn4 xn4 N20 dc {-cancel4 / 2}
esn4 FN4 xn4 RAMP VSS -0.5
vsp5 xp5 N05 dc {cancel5 / 2}
esp5 FP5 xp5 RAMP VSS 0.5
vsn5 xn5 N21 dc {-cancel5 / 2}
esn5 FN5 xn5 RAMP VSS -0.5
vsp6 xp6 N06 dc {cancel6 / 2}
esp6 FP6 xp6 RAMP VSS 0.5
vsn6 xn6 N22 dc {-cancel6 / 2}
esn6 FN6 xn6 RAMP VSS -0.5
vsp7 xp7 N07 dc {cancel7 / 2}
esp7 FP7 xp7 RAMP VSS 0.5
vsn7 xn7 N23 dc {-cancel7 / 2}
esn7 FN7 xn7 RAMP VSS -0.5
vsp8 xp8 N08 dc {cancel8 / 2}
esp8 FP8 xp8 RAMP VSS 0.5
vsn8 xn8 N24 dc {-cancel8 / 2}
esn8 FN8 xn8 RAMP VSS -0.5
vsp9 xp9 N09 dc {cancel9 / 2}
esp9 FP9 xp9 RAMP VSS 0.5
vsn9 xn9 N25 dc {-cancel9 / 2}
esn9 FN9 xn9 RAMP VSS -0.5
vsp10 xp10 N10 dc {cancel10 / 2}
esp10 FP10 xp10 RAMP VSS 0.5
vsn10 xn10 N26 dc {-cancel10 / 2}
esn10 FN10 xn10 RAMP VSS -0.5
vsp11 xp11 N11 dc {cancel11 / 2}
esp11 FP11 xp11 RAMP VSS 0.5
vsn11 xn11 N27 dc {-cancel11 / 2}
esn11 FN11 xn11 RAMP VSS -0.5
vsp12 xp12 N12 dc {cancel12 / 2}
esp12 FP12 xp12 RAMP VSS 0.5
vsn12 xn12 N28 dc {-cancel12 / 2}
esn12 FN12 xn12 RAMP VSS -0.5
vsp13 xp13 N13 dc {cancel13 / 2}
esp13 FP13 xp13 RAMP VSS 0.5
vsn13 xn13 N29 dc {-cancel13 / 2}
esn13 FN13 xn13 RAMP VSS -0.5
vsp14 xp14 N14 dc {cancel14 / 2}
esp14 FP14 xp14 RAMP VSS 0.5
vsn14 xn14 N30 dc {-cancel14 / 2}
esn14 FN14 xn14 RAMP VSS -0.5
vsp15 xp15 N15 dc {cancel15 / 2}
esp15 FP15 xp15 RAMP VSS 0.5
vsn15 xn15 N31 dc {-cancel15 / 2}
esn15 FN15 xn15 RAMP VSS -0.5

xlatches FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15
+ VINP VINN T08 T24 T16 T16 T24 T08 CLK
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 NB VDD VSS latch_array

* input on to the coarse latches, as in quefold
cwire_vinp VINP VSS 92f
cwire_vinn VINN VSS 92f

.ends quefold_probe
