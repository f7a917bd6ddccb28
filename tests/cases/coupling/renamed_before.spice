* every listed net reached
.subckt sampler inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss
Cb1 s1 s1b 1e-15
Cb2 s1e s1eb 1e-15
Cb3 s2e s2eb 1e-15
Cb4 s2p s2pb 1e-15
Cb5 s2n s2nb 1e-15
Cb6 p1 p1e 1e-15
Cb7 p2e p2dp 1e-15
Cb8 p2dn vss 1e-15
Cb9 xip_top xip_bottom 1e-15
Cb10 xip_gate xip_pgate 1e-15
Cb11 xip_guard vss 1e-15
Cb12 xin_top xin_bottom 1e-15
Cb13 xin_gate xin_pgate 1e-15
Cb14 xin_guard vss 1e-15
Cb15 islandp islandn 1e-15
Cb16 sump sumn 1e-15
C1 s1 islandp 1.5e-15
C2 islandp s1 2.25e-15
C3 islandp vcms 5e-15
C4 s2e sump 1e-15
.ends sampler
