.subckt interp_ring N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 VSS

* corrected ring: the unit beside each folder output (N00, N04 .. N28) is 1.25 times the two between, which
* puts the quarter crossings where they belong for these folds. Each four-unit step is 1.5 kohm, 25% under
* the plain ring's 2 kohm, which takes back the delay spread that the grading and the drawn heads add
* 5.73 wide: the bodies take the mismatch off the heads, about 0.6% a unit against 1% at 2.85/3.21
* outer 417 ohm, inner 334 ohm at tt
xr00 N00 N01 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr01 N01 N02 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr02 N02 N03 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr03 N03 N04 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr04 N04 N05 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr05 N05 N06 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr06 N06 N07 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr07 N07 N08 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr08 N08 N09 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr09 N09 N10 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr10 N10 N11 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr11 N11 N12 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr12 N12 N13 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr13 N13 N14 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr14 N14 N15 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr15 N15 N16 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr16 N16 N17 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr17 N17 N18 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr18 N18 N19 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr19 N19 N20 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr20 N20 N21 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr21 N21 N22 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr22 N22 N23 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr23 N23 N24 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr24 N24 N25 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr25 N25 N26 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr26 N26 N27 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr27 N27 N28 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr28 N28 N29 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22
xr29 N29 N30 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr30 N30 N31 VSS sky130_fd_pr__res_high_po w=5.73 l=4.72
xr31 N31 N00 VSS sky130_fd_pr__res_high_po w=5.73 l=6.22

.ends interp_ring
