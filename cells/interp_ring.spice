.subckt interp_ring N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 VSS

* corrected ring: the unit beside each folder output (N00, N04 .. N28) is 1.25 times the two between, which
* puts the quarter crossings where they belong for these folds. Each four-unit step is 1.7 kohm, 15% under
* the plain ring's 2 kohm, which takes back the delay spread that the grading adds
* 5.73 wide: the long bodies take the mismatch off the heads, about 0.55% a unit against 1% at 2.85/3.21
* outer 472 ohm, inner 378 ohm at tt
xr00 N00 N01 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr01 N01 N02 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr02 N02 N03 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr03 N03 N04 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr04 N04 N05 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr05 N05 N06 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr06 N06 N07 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr07 N07 N08 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr08 N08 N09 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr09 N09 N10 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr10 N10 N11 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr11 N11 N12 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr12 N12 N13 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr13 N13 N14 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr14 N14 N15 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr15 N15 N16 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr16 N16 N17 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr17 N17 N18 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr18 N18 N19 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr19 N19 N20 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr20 N20 N21 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr21 N21 N22 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr22 N22 N23 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr23 N23 N24 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr24 N24 N25 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr25 N25 N26 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr26 N26 N27 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr27 N27 N28 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr28 N28 N29 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23
xr29 N29 N30 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr30 N30 N31 VSS sky130_fd_pr__res_high_po w=5.73 l=5.52
xr31 N31 N00 VSS sky130_fd_pr__res_high_po w=5.73 l=7.23

.ends interp_ring
