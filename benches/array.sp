* capacitance bench of the sampling array
.include lib/sizes.sp

* each plate in turn carries 1 V of ac, every other port sits at ac ground.
* the reference is one kit unit as drawn, driven with the first plate.
.param drive=1

vplatep platep 0 dc 0 ac {drive == 1 ? 1 : 0}
vislandp islandp 0 0
vplaten platen 0 dc 0 ac {drive == 2 ? 1 : 0}
vislandn islandn 0 0
vvss vss 0 0
xdut islandp platep islandn platen vss caparray

vunit unitplate 0 dc 0 ac {drive == 1 ? 1 : 0}
vunitisland unitisland 0 0
xunit unitisland unitplate sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side}

.ac lin 1 1meg 1meg

* c between two ports: the current into the held port over omega; a
* driven port's whole load: its own current over omega, sign turned
.csparam units={cs_units}

.control
set numdgt=10
let omega = 2*pi*1e6
let found = vector(3)
foreach drive 1 2
  alterparam drive = $drive
  reset
  run
  if $drive = 1
    let found[0] = imag(i(vislandp))/omega
    let found[1] = imag(i(vunitisland))/omega
  end
  if $drive = 2
    let found[2] = imag(i(vislandn))/omega
  end
end

let cs_p = found[0]
let cs_n = found[2]
let reference = found[1]*units
let errors = vector(2)
let errors[0] = 100*abs(cs_p/reference - 1)
let errors[1] = 100*abs(cs_n/reference - 1)
let cs_p_ff = cs_p*1e15
let cs_n_ff = cs_n*1e15
let reference_ff = reference*1e15
let cs_error_pct = vecmax(errors)
let side_mismatch_pct = 200*abs(cs_p - cs_n)/(cs_p + cs_n)
print cs_p_ff cs_n_ff reference_ff cs_error_pct side_mismatch_pct
.endc
.end
