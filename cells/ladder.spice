.subckt ladder VREFP VREFN T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS
* two 5.73/2.84 strips per unit: 117 ohm at tt, so 133 uA and 0.93 kohm at the mid tap
* with about 0.5 % unit mismatch
xr00a VREFN T01 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr00b VREFN T01 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr01a T01 T02 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr01b T01 T02 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr02a T02 T03 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr02b T02 T03 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr03a T03 T04 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr03b T03 T04 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr04a T04 T05 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr04b T04 T05 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr05a T05 T06 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr05b T05 T06 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr06a T06 T07 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr06b T06 T07 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr07a T07 T08 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr07b T07 T08 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr08a T08 T09 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr08b T08 T09 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr09a T09 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr09b T09 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr10a T10 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr10b T10 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr11a T11 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr11b T11 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr12a T12 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr12b T12 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr13a T13 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr13b T13 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr14a T14 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr14b T14 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr15a T15 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr15b T15 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr16a T16 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr16b T16 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr17a T17 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr17b T17 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr18a T18 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr18b T18 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr19a T19 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr19b T19 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr20a T20 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr20b T20 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr21a T21 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr21b T21 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr22a T22 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr22b T22 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr23a T23 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr23b T23 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr24a T24 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr24b T24 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr25a T25 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr25b T25 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr26a T26 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr26b T26 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr27a T27 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr27b T27 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr28a T28 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr28b T28 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr29a T29 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr29b T29 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr30a T30 T31 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr30b T30 T31 VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr31a T31 VREFP VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
xr31b T31 VREFP VSS sky130_fd_pr__res_high_po w=5.73 l=2.84
* tap wires along the preamp row
cwire_t01 T01 VSS 4f
cwire_t02 T02 VSS 4f
cwire_t03 T03 VSS 4f
cwire_t04 T04 VSS 4f
cwire_t05 T05 VSS 4f
cwire_t06 T06 VSS 4f
cwire_t07 T07 VSS 4f
cwire_t08 T08 VSS 4f
cwire_t09 T09 VSS 4f
cwire_t10 T10 VSS 4f
cwire_t11 T11 VSS 4f
cwire_t12 T12 VSS 4f
cwire_t13 T13 VSS 4f
cwire_t14 T14 VSS 4f
cwire_t15 T15 VSS 4f
cwire_t16 T16 VSS 4f
cwire_t17 T17 VSS 4f
cwire_t18 T18 VSS 4f
cwire_t19 T19 VSS 4f
cwire_t20 T20 VSS 4f
cwire_t21 T21 VSS 4f
cwire_t22 T22 VSS 4f
cwire_t23 T23 VSS 4f
cwire_t24 T24 VSS 4f
cwire_t25 T25 VSS 4f
cwire_t26 T26 VSS 4f
cwire_t27 T27 VSS 4f
cwire_t28 T28 VSS 4f
cwire_t29 T29 VSS 4f
cwire_t30 T30 VSS 4f
cwire_t31 T31 VSS 4f

* tap decoupling on the even taps, which carry the preamps' references
* six 30/30 mim capacitors a tap, about 10.8 pF, drawn over the array and the ladder. The reference devices'
* gate charge follows the input and moved mirror taps apart by up to 12 mV at near-Nyquist. The capacitors
* slow the ladder's start from discharged taps to about 0.5 us
xc02a T02 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc02b T02 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc02c T02 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc02d T02 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc02e T02 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc02f T02 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc04a T04 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc04b T04 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc04c T04 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc04d T04 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc04e T04 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc04f T04 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc06a T06 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc06b T06 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc06c T06 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc06d T06 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc06e T06 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc06f T06 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc08a T08 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc08b T08 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc08c T08 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc08d T08 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc08e T08 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc08f T08 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10a T10 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10b T10 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10c T10 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10d T10 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10e T10 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10f T10 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12a T12 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12b T12 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12c T12 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12d T12 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12e T12 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12f T12 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14a T14 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14b T14 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14c T14 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14d T14 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14e T14 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14f T14 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16a T16 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16b T16 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16c T16 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16d T16 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16e T16 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16f T16 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18a T18 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18b T18 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18c T18 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18d T18 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18e T18 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18f T18 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20a T20 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20b T20 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20c T20 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20d T20 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20e T20 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20f T20 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22a T22 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22b T22 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22c T22 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22d T22 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22e T22 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22f T22 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24a T24 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24b T24 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24c T24 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24d T24 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24e T24 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24f T24 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26a T26 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26b T26 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26c T26 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26d T26 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26e T26 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26f T26 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28a T28 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28b T28 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28c T28 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28d T28 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28e T28 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28f T28 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30a T30 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30b T30 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30c T30 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30d T30 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30e T30 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30f T30 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ladder
