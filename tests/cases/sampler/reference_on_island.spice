* test case for the plate connectivity check: the four refswitch instances are connected to the islands instead of the plates

.subckt clkbuf in out outb vdd vss
XN1 outb in vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XP1 outb in vdd vdd sky130_fd_pr__pfet_01v8 w=2.50 l=0.15
XN2 out outb vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XP2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=5.00 l=0.15
.ends clkbuf

.subckt bootswitch in out clk clkb vdd vss
XS in gate out vss sky130_fd_pr__nfet_01v8 w=4.20 l=0.15
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=10.14 l=10.14
XB bottom gate in vss sky130_fd_pr__nfet_01v8 w=2.10 l=0.15
XPC top gate vdd top sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPS top pgate gate top sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XT pgate gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF pgate clk bottom vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XL pgate clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XG gate vdd guard vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XD guard clkb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XBG bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
.ends bootswitch

.subckt refswitch plate reference en enb vdd vss
XN plate en reference vss sky130_fd_pr__nfet_01v8 w=3.81 l=0.15
XP plate enb reference vdd sky130_fd_pr__pfet_01v8 w=14.94 l=0.15
.ends refswitch

.subckt caparray islandp platep islandn platen
XP1 islandp platep sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
XP2 islandp platep sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
XP3 islandp platep sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
XP4 islandp platep sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
XN1 islandn platen sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
XN2 islandn platen sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
XN3 islandn platen sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
XN4 islandn platen sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
.ends caparray

.subckt sampler inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss
XK1 p1 s1 s1b vdd vss clkbuf
XK1E p1e s1e s1eb vdd vss clkbuf
XK2E p2e s2e s2eb vdd vss clkbuf
XK2P p2dp s2p s2pb vdd vss clkbuf
XK2N p2dn s2n s2nb vdd vss clkbuf
XIP inp platep s1 s1b vdd vss bootswitch
XIN inn platen s1 s1b vdd vss bootswitch
XRPP islandp vrefp s2p s2pb vdd vss refswitch
XRNN islandn vrefn s2p s2pb vdd vss refswitch
XRPN islandp vrefn s2n s2nb vdd vss refswitch
XRNP islandn vrefp s2n s2nb vdd vss refswitch
XCS islandp platep islandn platen caparray
XBP islandp s1e vcms vss sky130_fd_pr__nfet_01v8 w=4.45 l=0.15
XBN islandn s1e vcms vss sky130_fd_pr__nfet_01v8 w=4.45 l=0.15
XSP islandp s2e sump vss sky130_fd_pr__nfet_01v8 w=4.45 l=0.15
XSN islandn s2e sumn vss sky130_fd_pr__nfet_01v8 w=4.45 l=0.15
.ends sampler
