* nsampler: plain nmos sampler
* mim 22.21 um square is 1.000 pF at tt, c = 2 fF/um2 * (w + 0.15) * (l + 0.15)

.subckt nsampler in out gate vss
XM1 in gate out vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends nsampler
