.subckt preamp_array VINP VINN T00 T02 T04 T06 T08 T10 T12 T14 T16 T18 T20 T22 T24 T26 T28 T30 T32 OP0 OP1 OP2 OP3 OP4 OP5 OP6 OP7 OP8 OP9 OP10 OP11 OP12 OP13 OP14 OP15 ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 DP DN NB VDD VSS

* preamps, crossing at (4i - 28) LSB
x0 VINP VINN T02 T30 OP0 ON0 NB VDD VSS preamp
x1 VINP VINN T04 T28 OP1 ON1 NB VDD VSS preamp
x2 VINP VINN T06 T26 OP2 ON2 NB VDD VSS preamp
x3 VINP VINN T08 T24 OP3 ON3 NB VDD VSS preamp
x4 VINP VINN T10 T22 OP4 ON4 NB VDD VSS preamp
x5 VINP VINN T12 T20 OP5 ON5 NB VDD VSS preamp
x6 VINP VINN T14 T18 OP6 ON6 NB VDD VSS preamp
x7 VINP VINN T16 T16 OP7 ON7 NB VDD VSS preamp
x8 VINP VINN T18 T14 OP8 ON8 NB VDD VSS preamp
x9 VINP VINN T20 T12 OP9 ON9 NB VDD VSS preamp
x10 VINP VINN T22 T10 OP10 ON10 NB VDD VSS preamp
x11 VINP VINN T24 T08 OP11 ON11 NB VDD VSS preamp
x12 VINP VINN T26 T06 OP12 ON12 NB VDD VSS preamp
x13 VINP VINN T28 T04 OP13 ON13 NB VDD VSS preamp
x14 VINP VINN T30 T02 OP14 ON14 NB VDD VSS preamp
x15 VINP VINN T32 T00 OP15 ON15 NB VDD VSS preamp

* dummy, one spacing below preamp 0
xdummy VINP VINN T00 T32 DP DN NB VDD VSS preamp

* averaging
* 1.41/34.12: about 8.15 kohm, twice the load. The units have the load's outline, so they abut as the
* loads do, where a shorter unit left its guard ring too close to the next one
xra0p DP OP0 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra0n DN ON0 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra1p OP0 OP1 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra1n ON0 ON1 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra2p OP1 OP2 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra2n ON1 ON2 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra3p OP2 OP3 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra3n ON2 ON3 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra4p OP3 OP4 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra4n ON3 ON4 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra5p OP4 OP5 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra5n ON4 ON5 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra6p OP5 OP6 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra6n ON5 ON6 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra7p OP6 OP7 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra7n ON6 ON7 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra8p OP7 OP8 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra8n ON7 ON8 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra9p OP8 OP9 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra9n ON8 ON9 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra10p OP9 OP10 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra10n ON9 ON10 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra11p OP10 OP11 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra11n ON10 ON11 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra12p OP11 OP12 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra12n ON11 ON12 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra13p OP12 OP13 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra13n ON12 ON13 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra14p OP13 OP14 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra14n ON13 ON14 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra15p OP14 OP15 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12
xra15n ON14 ON15 VSS sky130_fd_pr__res_high_po w=1.41 l=34.12

* crossed closure
* four 1.41/32.81 in series, about 31.4 kohm or 3.85 RA, so that each piece has the averaging
* resistor's length. The crossed neighbour of preamp 15 and the dummy is saturated where an open
* array's would sit near -0.4, so RC = RA pulls the end crossings about 1 LSB
xrcp1 OP15 RCP1 VSS sky130_fd_pr__res_high_po w=1.41 l=32.81
xrcp2 RCP1 RCP2 VSS sky130_fd_pr__res_high_po w=1.41 l=32.81
xrcp3 RCP2 RCP3 VSS sky130_fd_pr__res_high_po w=1.41 l=32.81
xrcp4 RCP3 DN VSS sky130_fd_pr__res_high_po w=1.41 l=32.81
xrcn1 ON15 RCN1 VSS sky130_fd_pr__res_high_po w=1.41 l=32.81
xrcn2 RCN1 RCN2 VSS sky130_fd_pr__res_high_po w=1.41 l=32.81
xrcn3 RCN2 RCN3 VSS sky130_fd_pr__res_high_po w=1.41 l=32.81
xrcn4 RCN3 DP VSS sky130_fd_pr__res_high_po w=1.41 l=32.81

.ends preamp_array
