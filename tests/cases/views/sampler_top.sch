v {xschem version=3.4.7 file_version=1.2
* hand-written: one sampler symbol with each pin on a net of its own, top_ and the port's name
}
G {}
K {}
V {}
S {}
E {}
N -180 -80 -140 -80 {}
N -180 -40 -140 -40 {}
N -180 0 -140 0 {}
N -180 40 -140 40 {}
N -180 80 -140 80 {}
N 140 -20 180 -20 {}
N 140 20 180 20 {}
N -80 140 -80 180 {}
N -40 140 -40 180 {}
N 0 140 0 180 {}
N 40 140 40 180 {}
N 80 140 80 180 {}
N -20 -180 -20 -140 {}
N 20 -180 20 -140 {}
C {sampler.sym} 0 0 0 0 {name=x1}
C {devices/ipin.sym} -180 -80 0 0 {name=p1 lab=top_inp}
C {devices/ipin.sym} -180 -40 0 0 {name=p2 lab=top_inn}
C {devices/ipin.sym} -180 0 0 0 {name=p3 lab=top_vrefp}
C {devices/ipin.sym} -180 40 0 0 {name=p4 lab=top_vrefn}
C {devices/ipin.sym} -180 80 0 0 {name=p5 lab=top_vcms}
C {devices/iopin.sym} 180 -20 0 0 {name=p6 lab=top_sump}
C {devices/iopin.sym} 180 20 0 0 {name=p7 lab=top_sumn}
C {devices/ipin.sym} -80 180 3 0 {name=p8 lab=top_p1}
C {devices/ipin.sym} -40 180 3 0 {name=p9 lab=top_p1e}
C {devices/ipin.sym} 0 180 3 0 {name=p10 lab=top_p2e}
C {devices/ipin.sym} 40 180 3 0 {name=p11 lab=top_p2dp}
C {devices/ipin.sym} 80 180 3 0 {name=p12 lab=top_p2dn}
C {devices/iopin.sym} -20 -180 3 0 {name=p13 lab=top_vdd}
C {devices/iopin.sym} 20 -180 3 0 {name=p14 lab=top_vss}
