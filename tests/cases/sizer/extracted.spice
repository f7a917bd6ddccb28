* stand-in for an extracted sampler, for the parasitics reader
.subckt sampler inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss
X0 inp xip_gate platep vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15
X1 islandp platep sky130_fd_pr__cap_mim_m3_1 l=15.53 w=15.53
C0 xip_top vss 2e-15
C1 xip_gate xip_top 1e-15
C2 xip_top xip_bottom 1e-14
C3 xip_gate vss 1.5e-15
C4 inp xip_gate 5e-16
C5 xin_top vss 3e-15
C6 XIN_GATE vss 1e-15
C7 xin_gate xin_bottom 3e-16
C8 platep vss 2e-14
C9 islandp vss 5e-15
C10 platep islandp 9e-14
C11 platep platen 8e-15
C12 islandp sump 1e-15
C13 platen vss 2.2e-14
C14 islandn vss 5e-15
C15 islandn islandp 3e-15
.ends
