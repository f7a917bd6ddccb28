* two-stage buffer for the stress bench's device matching

.subckt buffer in out vdd vss
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15
.ends buffer

.subckt sampler a b vdd vss
XB a b vdd vss buffer
XC b vss sky130_fd_pr__cap_mim_m3_1 w=5.00 l=5.00
.ends sampler
