* sampler, extracted by Magic
.subckt sampler a b vdd vss
X0 vdd a xb_mid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 b xb_mid vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 xb_mid a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 vdd xb_mid b vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 b vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 a xb_mid 1.2e-16
Cw1 b vss 3.4e-16
.ends sampler
