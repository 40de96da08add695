.subckt interp_ring N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 VSS

* 2.85/3.21 units: about 510 ohm, which keeps the delay spread across nodes near 20 ps with 10 fF
* latch gates, though the ring then loads each folder output with about 3.4 kohm
xr00 N00 N01 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr01 N01 N02 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr02 N02 N03 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr03 N03 N04 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr04 N04 N05 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr05 N05 N06 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr06 N06 N07 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr07 N07 N08 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr08 N08 N09 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr09 N09 N10 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr10 N10 N11 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr11 N11 N12 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr12 N12 N13 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr13 N13 N14 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr14 N14 N15 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr15 N15 N16 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr16 N16 N17 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr17 N17 N18 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr18 N18 N19 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr19 N19 N20 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr20 N20 N21 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr21 N21 N22 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr22 N22 N23 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr23 N23 N24 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr24 N24 N25 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr25 N25 N26 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr26 N26 N27 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr27 N27 N28 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr28 N28 N29 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr29 N29 N30 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr30 N30 N31 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21
xr31 N31 N00 VSS sky130_fd_pr__res_high_po w=2.85 l=3.21

.ends interp_ring
