* devices only, no wiring extracted
.subckt sampler inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss
X12 islandp s1e vcms vss sky130_fd_pr__nfet_01v8 ad=1.2905 pd=9.48 as=1.2905 ps=9.48 w=4.45 l=0.15
X17 islandn s2e sumn vss sky130_fd_pr__nfet_01v8 ad=1.2905 pd=9.48 as=1.2905 ps=9.48 w=4.45 l=0.15
.ends sampler
