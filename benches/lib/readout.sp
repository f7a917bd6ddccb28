* ideal integrator on each summing node: gain 1e5 around vcms, feedback
* capacitor cf, cleared while reset is high

.subckt readout sump sumn outp outn reset vcms cf=1p
ep outp vcms vcms sump 1e5
en outn vcms vcms sumn 1e5
cfp sump outp {cf}
cfn sumn outn {cf}
sp sump outp reset 0 clear
sn sumn outn reset 0 clear
.model clear sw(vt={vdd/2} vh=0.1 ron=10 roff=1e12)
.ends readout
