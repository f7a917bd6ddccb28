* a low-threshold nfet in series with a standard one, for the stress bench's device matching

.subckt stack in out bias vss
XG out bias mid vss sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15
XD mid in vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
.ends stack

.subckt sampler a b vdd vss
XS a b vdd vss stack
.ends sampler
