# Sizer

The sizer turns a specification into the sampling capacitor, the summing-side common mode and the widths of the four switches in series with Cs. It is a Tcl package under sizer/ with the front end bin/borsamp.

| command | writes |
|---|---|
| `bin/borsamp constants [CORNER ...]` (`make constants`) | design/constants/CORNER.tcl for each corner of the sampler limits |
| `bin/borsamp size [SPEC [OUT]]` (`make size`) | design/sizes.tcl from design/spec.tcl, and a summary on the terminal |

Both outputs are generated and committed. A spec or constants file that cannot be read, and every refused size, stop the command before anything is written.

## Specification

design/spec.tcl holds `set` commands, read in a safe interpreter. An entry that is missing, unknown or not a number stops the sizer, as do a resolution or OSR that is not a whole number, an OSR under 2, a swing that does not fit the supply around vcm, references whose common mode is not vcm and a DAC step other than half the swing.

## Device constants

Each corner's deck biases nfet_01v8 and pfet_01v8 devices of 10 um width at L = 0.15 and 0.18 um, with 10 mV across the channel, on a grid of gate-source voltage (0 to 1.8 V) and source-bulk voltage (0 to 1.6 V), and runs `op` with one thread in build/constants/CORNER. The triode conductance is fitted to kp (W/L)(Vgs − Vth(Vsb)) with Vth(Vsb) = vt0 + gamma (sqrt(phi + Vsb) − sqrt(phi)). The fit weighs relative error and uses the points at least 0.3 V over the fitted threshold. Cox per area is the slope of cgg against L at full gate drive, the overlap capacitance per width comes from an AC run with the device off, and the junction capacitance per width is capbs at each source level with the drawn diffusion of 0.29 um. The MIM density and edge term come from two capacitors of 10 and 30 um sides.

The worst fit error over the points used is printed in each file as fit_error_pct. For the 0.15 um devices of `make constants` it is 8.7 to 16.0 % for the nfet and 4.5 to 13.6 % for the pfet. Note that the fit trades the threshold against kp, so the fitted vt0 does not follow the process order (0.70 V at tt_cold against 0.66 V at ss_cold). Only the on-resistance that follows from the pair is used.

## Sampling capacitor

The in-band kT/C noise of a branch that samples in both phases, 4kT/(Cs OSR), is held under thermal_share of Δ²/12, with Δ = swing/2^resolution, at the hottest corner. Cs is drawn as 4 square cap_mim_m3_1 units per side, and the unit side is set at the corner of least MIM density, rounded up to 0.01 um. A pair that needs more than 15000 um² of MIM is refused, because the supply limits the swing.

## Switches

The track window is half the clock period less 5 ns of non-overlap and 5 ns for the bootstrapped gate to reach full drive. A full-scale step must settle to the settling limit of the sampler (50 uV), which takes ln(swing/50 uV) time constants, and the settling margin divides the window once more. The series resistance is the time constant over the largest Cs of any corner, and half of it goes to each of the two switches in series in a phase.

| switch | phase | terminal voltages sized over |
|---|---|---|
| input (bootstrapped nfet) | p1 | input at 9 levels over vcm ± swing/4, gate 0.9 VDD over the input, plate at the input or at either reference |
| bottom-plate nfet | p1e | island at vcms and vcms ± swing/2, other side at vcms |
| summing-side nfet | p2e | as the bottom-plate switch |
| reference transmission gate | p2dp, p2dn | vrefp or vrefn, plate at the reference or at any input level |

The nfet's source is its lower terminal and the pfet's its higher. A source below ground is taken at zero body bias, which overstates the on-resistance. Each switch takes its greatest on-resistance over its cases and all corners. A device under the overdrive floor is counted as off. A switch with no device over the floor is refused with the switch, corner, voltages and overdrive in the message. The reference gates are ratioed by kp at tt. The input switch is never under 4.2 um and the others never under 0.42 um.

vcms is the highest level on a 10 mV grid, from vcm down, at which the bottom-plate and summing switches stay over the floor at every corner. The island must then stay above −0.2 V when it steps down by half the swing.

Half the input switch's channel charge, W L Cox (0.9 VDD − Vth(Vin)), must not move the floating plates by more than 0.2 V. The node capacitance is the junctions of every switch on either plate. The plates' own parasitics are left out, so the step is overstated.

## Result

`make size` on the committed constants prints:

| item | value | set by |
|---|---|---|
| Cs | 4 × 15.53 um units, 1.967 pF at tt, 1.729 pF at ff | kT/C at 125 C needs 1.729 pF |
| vcms | 0.70 V | bottom-plate and summing switches at the floor |
| window, tau, series resistance | 90 ns, 2.892 ns, 1303 ohm at 2.220 pF (ss) | |
| input switch | 4.20/0.15 um, 329 ohm | the least allowed width; the resistance needs 2.12 um (ss_hot, 1.3 V) |
| bottom-plate switch | 4.42/0.15 um, 651 ohm | ss_hot at vcms |
| summing-side switch | 4.42/0.15 um, 651 ohm | ss_hot at vcms |
| reference gate | nfet 3.78/0.15 um, pfet 14.82/0.15 um, 651 ohm | ss_cold at vrefp, where only the pfet conducts (overdrive 0.307 V) |
| floating-node step | 0.132 V | ff_hot, input 0.5 V |

The fitted on-resistance was compared with ngspice DC at 10 mV across the channel (tests constants-5.1 and 5.2, which require 10 %). A run of the same decks on 2026-12-24 gave 329.4 against 335.2 ohm for the 4.2 um input switch at ss_hot and 1.3 V, and 650.9 against 686.4 ohm for the 14.82 um reference pfet at ss_cold. The fit reads 2 to 5 % low, which the settling margin of 3 covers.

The reference pfet at vrefp is 7 mV over the floor at ss_cold. A spec with vrefp above 1.3 V, or a pfet threshold a little higher, would be refused there.
