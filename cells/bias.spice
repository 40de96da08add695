.subckt bias NB PD VDD VSS

* core nmos, 8:1
* 16/4: long for low drain sensitivity, so the current stays within 2 % over the last 10 % of a supply ramp
xm1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 8 x 16/4: ratio 8 rather than 4 halves the loop's sensitivity to mirror error
xm2a PG NG NS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2b PG NG NS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2c PG NG NS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2d PG NG NS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2e PG NG NS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2f PG NG NS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2g PG NG NS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2h PG NG NS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1.41/38.95: about 9.26 kohm sets 10 uA per branch at tt
xrs NS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=38.95

* pmos mirror
* 32/4: low overdrive leaves headroom at 1.71 V, L = 4 so that the current moves under 2 %
* over the last 10 % of a supply ramp
xmp1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* output branch, 2 x 10 uA into the NB diode
* 32/4: copies of the mirror unit
xmp3a NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp3b NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 2 x 4/1: the tail unit at twice its current, so 4/1 on NB carries 10 uA
xmnba NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnbb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* 2 x 0.42/20 in series: weak pull-up of about 0.2 uA, which moves the block current little with VDD
xms1a SU VSS SM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1b SM VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/1: holds SU near VSS once NG is up
xms2 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/4: feeds NG from VDD while the loop is off. It pulls from VDD and not from PG because
* PG must fall to 0.4 V at slow_cold, below NG, and a PG-to-NG device would hold the loop off there
xms3 VDD SU NG VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkn PK PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkp PK PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhng NG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/0.15: takes the tails' gates on NB down within nanoseconds
xhnb NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the start-up branch off with the loop, else the pull-up lifts SU and the feed device conducts
* from VDD into the held NG
xhsu SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release kicks, capacitors alone, because a device that held PG or pulled it down at start-up made every
* .dc point of the converter need gmin stepping. PG floats up through its diode in power-down.
* 10/2 gate on PDB over SU: lifts SU above 1 V at once, where the pull-up alone takes a microsecond
xmkick SU PDB SU VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 20/20 pmos in its own well on NG, gate on PDB, about 3.3 pF: the rise of PDB lifts NG towards its
* working level, where the core pulls PG down at several times its current
xmkng NG PDB NG NG sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the same on PG, gate on PK: the fall of PK pulls PG down, so the mirrors start at once
xmkpg PG PK PG PG sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends bias
