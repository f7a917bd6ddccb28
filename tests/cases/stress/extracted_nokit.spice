* sampler, extracted by Magic
.subckt sampler a b vdd vss
X0 xs_mid a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 b vdd xs_mid vss nokit_fet ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
.ends sampler
