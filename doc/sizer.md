# Sizer

The sizer turns a specification into the sampling capacitor, the summing-side common mode and the widths of the four switches in series with Cs. It is a Tcl package under sizer/ with the front end bin/borsamp.

| command | writes |
|---|---|
| `bin/borsamp constants [CORNER ...]` (`make constants`) | design/constants/CORNER.tcl for each corner of the sampler limits |
| `bin/borsamp size [SPEC [OUT]]` (`make size`) | design/sizes.tcl from design/spec.tcl, and a summary on the terminal |
| `bin/borsamp predict [CORNER LEVEL]` | the plain sampler's range and its alternatives, or its on-resistance, time constant and pedestal at one corner and level |
| `bin/borsamp example` (`make example`) | doc/worked_example.md |

Both outputs are generated and committed. A spec or constants file that cannot be read, and every refused size, stop the command before anything is written.

## Specification

design/spec.tcl holds `set` commands, read in a safe interpreter. An entry that is missing, unknown or not a number stops the sizer, as do a resolution or OSR that is not a whole number, an OSR under 2, a swing that does not fit the supply around vcm, references whose common mode is not vcm, a DAC step other than half the swing and an input_min_width under the kit's least nfet_01v8 width of 0.42 um.

input_min_width is the least width of the input switch, in um. The sampler of this project sets it to 4.2 um, so that the input-width fault, a tenfold narrower switch, is still a legal device. A specification without such a fault should set the kit's 0.42 um. The input switch of a small Cs is then sized by its on-resistance and by the floating-node bound, and 4.2 um would put too much channel charge on the floating plates (see Another specification). The sizes file records every other key of the specification. input_min_width is left out of that record, so that the default sizes file stayed byte for byte the same when the key was added. Its value is read from the specification named in the file's first line.

## Device constants

Each corner's deck biases nfet_01v8 and pfet_01v8 devices of 10 um width at L = 0.15 and 0.18 um, with 10 mV across the channel, on a grid of gate-source voltage (0 to 1.8 V) and source-bulk voltage (0 to 1.6 V), and runs `op` with one thread in build/constants/CORNER. The triode conductance is fitted to kp (W/L)(Vgs − Vth(Vsb)) with Vth(Vsb) = vt0 + gamma (sqrt(phi + Vsb) − sqrt(phi)). The fit weighs relative error and uses the points at least 0.3 V over the fitted threshold. Cox per area is the slope of cgg against L at full gate drive, the overlap capacitance per width comes from an AC run with the device off, and the junction capacitance per width is capbs at each source level with the drawn diffusion of 0.29 um. The MIM density and edge term come from two capacitors of 10 and 30 um sides. The model's own threshold, the vth that ngspice reports at the operating point, is written for each source-bulk voltage of the grid at full gate drive as the table vth. It moves by less than 0.2 mV over the gate grid.

The worst fit error over the points used is printed in each file as fit_error_pct. For the 0.15 um devices of `make constants` it is 8.7 to 16.0 % for the nfet and 4.5 to 13.6 % for the pfet. Note that the fit trades the threshold against kp, so the fitted vt0 does not follow the process order (0.70 V at tt_cold against 0.66 V at ss_cold). The pair gives the on-resistance, and its threshold is also used in the floating-node bound and the turn-off time. The channel charge of the pedestal takes the model's threshold from the vth table, interpolated in source-bulk voltage. Past either end of the table the end segment is extended by at most one grid step, which covers a pfet with its source at VDD, and a voltage further out is refused. Test constants-5.3 compares the table at 0.5 V, between two grid points, with a separate ngspice run of one device at tt and ff_hot, and they agree within 0.7 mV.

## Sampling capacitor

The in-band kT/C noise of a branch that samples in both phases, 4kT/(Cs OSR), is held under thermal_share of Δ²/12, with Δ = swing/2^resolution, at the hottest corner. Cs is drawn as 4 square cap_mim_m3_1 units per side, and the unit side is set at the corner of least MIM density, rounded up to 0.01 um. A side under the kit's least of 2 um is raised to it. A pair that needs more than 15000 um² of MIM is refused, because the supply limits the swing. Note that a unit side over 30 um, the largest that the kit's generator draws, is not refused yet. With the committed constants that begins at about 6.4 pF per side, which a resolution of 15 bit at the default OSR and swing needs (listed as the miss capacitor-5.1).

## Switches

The track window runs from full gate drive to the early phase's falling edge. It is half the clock period less 5 ns of non-overlap, the bottom-plate delay and 5 ns for the bootstrapped gate to reach full drive. Because the delay follows from the bottom-plate switch and the switch from the window, the two are repeated until the delay stops changing. A full-scale step must settle to the settling limit of the sampler (50 uV), which takes ln(swing/50 uV) time constants, and the settling margin divides the window once more. The series resistance is the time constant over the largest Cs of any corner, and half of it goes to each of the two switches in series in a phase.

| switch | phase | terminal voltages sized over |
|---|---|---|
| input (bootstrapped nfet) | p1 | input at 9 levels over vcm ± swing/4, gate 0.9 VDD over the input, plate at the input or at either reference |
| bottom-plate nfet | p1e | island at vcms and vcms ± swing/2, other side at vcms |
| summing-side nfet | p2e | as the bottom-plate switch |
| reference transmission gate | p2dp, p2dn | vrefp or vrefn, plate at the reference or at any input level |

The nfet's source is its lower terminal and the pfet's its higher. A source below ground is taken at zero body bias, which overstates the on-resistance. Each switch takes its greatest on-resistance over its cases and all corners. A device under the overdrive floor is counted as off. A switch with no device over the floor is refused with the switch, corner, voltages and overdrive in the message, at the case and corner of least overdrive. The reference gates are ratioed by kp at tt. The input switch is never under input_min_width and the others never under the kit's 0.42 um.

vcms is the highest level on a 10 mV grid, from vcm down, at which the bottom-plate and summing switches stay over the floor at every corner. The island must then stay above −0.2 V when it steps down by half the swing.

Half the input switch's channel charge, W L Cox (0.9 VDD − Vth(Vin)), must not move the floating plates by more than 0.2 V. The node capacitance is the junctions of every switch on either plate. This bound keeps the fitted threshold, which lies 70 to 140 mV under the model's for the 0.15 um nfet, so the step is overstated. The node also carries the wiring of a plate and its island, which the sizer takes from the extracted layout (see Wiring from the layout) and leaves out for a specification that has none. A refusal names input_min_width when the input switch is at its least width, and settling_margin when its on-resistance sets it.

## Bottom-plate delay and clocks

The early phase's last buffer stage is an nfet of 4 um, as the clock buffer of the netlist draws it, at full gate drive and in saturation. It discharges the gates of both sides' bottom-plate switches (channel and both overlaps) and 10 fF of wiring from VDD to vcms plus the switch threshold, after half of the 0.2 ns input edge. The delay between the early and late falling edges is the slowest turn-off time over the corners plus 0.5 ns for skew between the two buffer chains, rounded up to 0.1 ns. It is written into the clock table of design/sizes.tcl.

## Bootstrap capacitor

The capacitor shares its charge with what the bootstrap cell of cells/sampler.spice puts on the boot node, the capacitor's upper plate joined to the switch gate while the switch is on. That is the gate (channel and both overlaps) of the input switch, of the bottom-plate follower, of the relay nfet and of the three pfets in the upper plate's well, the junctions of the guard nfet's drain and of the two pfet diffusions that lie off the node, every junction at zero bias, and the wiring of the node, 5 fF until the layout is extracted. The cell's other devices are sized as a share of the input switch's width, never under the kit's least width, and the sizes file lists their widths and lengths.

The shares keep every device of the cell inside the kit's operating range, as the stress bench measures it (doc/sampler.md, Device stress).

| device | share of the input switch | length | reason |
|---|---|---|---|
| bottom (XB) | 0.5 | 0.15 um | |
| precharge (XPC) | 2.0 | 0.15 um | refills the upper plate while the gate takes its charge at the start of p1 |
| pass (XPS), follow (XF), relay (XR), lift (XL) | 0.25 | 0.15 um | the lift pfet raises pgate soon enough to open the pass pfet at the end of p1 |
| tie (XT) | least | 0.15 um | |
| guard (XG) | 1.0, low threshold (nfet_01v8_lvt) | 0.15 um | carries the gate's charge with its source higher than a standard nfet would, so it keeps under 1.95 V |
| discharge (XD), ground (XBG) | least | 0.5 um | the guard node and the lower plate fall slowly at the end of p1 |

Note that the precharge pfet is on during the first part of p1, so the gate drive at low inputs lies above the charge-sharing figure (test bootstrap-1.1, a listed miss). Test netlist-3.1 computes the node again from the generated netlist at every corner. It is the least square MIM that keeps 90 % of VDD across gate and source at every corner, never under the kit's 2 um side, and the gate drive at that size is reported with it. A capacitor past the 30 um side that the kit's generator draws is refused.


## Wiring from the layout

`bin/borsamp parasitics` (`make parasitics`) reads the extracted sampler that `signoff extract signoff/sampler.toml sampler` writes and types out design/parasitics.tcl. The boot node's wiring is every capacitor from top or gate of a bootstrap cell to another net, less top to gate and top to bottom, because top to bottom is charged with the capacitor. The greater of the two cells is kept. A floating pair's wiring is every capacitor from a plate or its island to a net outside both sides' pairs, because the other side moves with it, and the lesser side is kept, since it gives the larger step. `make size` passes the file to `bin/borsamp size`, and the sizes file records the wiring it used and its source (allowance, or design/parasitics.tcl). Because the bootstrap capacitor's size changes the layout it is extracted from, the two are repeated until the size stays. Test parasitics-4.1 extracts the layout drawn from the committed sizes and fails when it no longer gives the committed file.

| wiring | allowance | extracted | effect |
|---|---|---|---|
| boot node | 5 fF | 17.01 fF (xin) | bootstrap capacitor 14.45 to 15.90 um square, 453.1 fF at ff_hot |
| floating pair | none | 113.78 fF (side n) | floating-node step 0.131 to 0.019 V at ff_hot, input 0.5 V |

The extracted figures are from `make parasitics` on the layout drawn from the committed sizes. For the bootstrap cell of the stress repair, the first round gave 16.90 fF and 15.89 um and the second 17.11 fF and 15.92 um. Moving the top channel of the sampler clear of the larger capacitor then gave 17.08 fF and 15.91 um, and two more rounds gave the same. The compacted layout (fa8fc0c), with the switches under the array's units, gave 17.01 fF and 15.90 um, and the next two rounds gave the same. Its floating pair rose from 57.75 fF to 113.78 fF, because the plates now lie over the switches and their lines. Most of the rise from the earlier 8.25 fF is the larger top well under the 8.4 um precharge pfet and the longer wiring of the larger cell. Note that Magic counts part of the bootstrap capacitor's own field (met4 over its top plate to the met3 under it) as wiring from top to bottom, which is left out here, and its top plate to the substrate, which is kept.
## Pedestal and alternatives

The pedestal of an nfet opening onto Cs is the half channel charge W L Cox (VH − Vth − Vin)/(2 Cs), with Vth the model's threshold at the corner and at the input's source-bulk voltage, and the overlap feedthrough Cov W (VH − VL)/(Cs + Cov W). The fitted pair gives the on-resistance only. A level at which the fitted overdrive meets the floor but the model's threshold is not reached is refused. The time constant is the on-resistance times Cs and the switch's junction at the held node, and the figure of merit is the time constant times the pedestal.

The plain sampler is the switch and capacitor of cells/nsampler.spice with its gate between 0 V and VDD. Its input range runs from 0 V to the highest level, on a 1 mV grid, at which the overdrive still meets the floor at every corner. A prediction outside that range is refused.

The dummy alternative adds a switch of half the width, rounded up to 0.01 um, on the inverted clock with both ends on the held node. To first order it takes back the half channel charge and the feedthrough, so its predicted pedestal is what the width rounding leaves. This rests on an equal split of the channel charge, which a slow gate edge does not give. The CMOS alternative puts a pfet in parallel, wider by kp_n/kp_p at tt. The pfet's channel charge and feedthrough have the other sign, and it counts in the on-resistance only over the floor.

`bin/borsamp predict` gives the greatest of each figure over five levels across the range and every corner:

| switch | on-resistance | time constant | pedestal | tau × pedestal |
|---|---|---|---|---|
| plain 10/0.18 um | 368.2 ohm (ss_hot, 0.699 V) | 0.416 ns (ss_hot, 0.699 V) | 15.31 mV (ff_hot, 0 V) | 2.634 ns·mV (ss_hot, 0.699 V) |
| dummy 5/0.18 um | 368.2 ohm | 0.419 ns | 0 | 0 |
| CMOS, pfet 38.80/0.18 um | 368.2 ohm | 0.422 ns | 7.645 mV (ff_cold, 0 V) | 0.802 ns·mV (ss_hot, 0 V) |

The plain range is 0 to 0.699 V, set at ss_cold. Over that range the pfet of the CMOS switch is under the floor, so it does not lower the on-resistance. It only takes back part of the feedthrough and adds load.

## Result

`make size` on the committed constants and design/parasitics.tcl prints:

| item | value | set by |
|---|---|---|
| Cs | 4 × 15.53 um units, 1.967 pF at tt, 1.729 pF at ff | kT/C at 125 C needs 1.729 pF |
| vcms | 0.70 V | bottom-plate and summing switches at the floor |
| window, tau, series resistance | 89.3 ns, 2.869 ns, 1293 ohm at 2.220 pF (ss) | |
| input switch | 4.20/0.15 um, 329 ohm | input_min_width; the resistance needs 2.14 um (ss_hot, 1.3 V) |
| bottom-plate switch | 4.45/0.15 um, 646 ohm | ss_hot at vcms |
| summing-side switch | 4.45/0.15 um, 646 ohm | ss_hot at vcms |
| reference gate | nfet 3.81/0.15 um, pfet 14.94/0.15 um, 646 ohm | ss_cold at vrefp, where only the pfet conducts (overdrive 0.307 V) |
| floating-node step | 0.019 V | ff_hot, input 0.5 V, with the extracted wiring |
| bootstrap capacitor | 15.90 um square, 453.1 fF | 90.0 % of VDD on the gate at ff_hot, with the extracted wiring |
| bottom-plate delay | 0.7 ns | 0.10 ns turn-off at ff_hot and 0.5 ns of skew |
| clocks | p1 0 to 95 ns, p1e 0 to 94.3 ns, p2d 100 to 195 ns, p2e 100 to 194.3 ns | |

The fitted on-resistance was compared with ngspice DC at 10 mV across the channel (tests constants-5.1 and 5.2, which require 10 %). A run of the same decks on 2026-12-24 gave 329.4 against 335.2 ohm for the 4.2 um input switch at ss_hot and 1.3 V, and 650.9 against 686.4 ohm for a 14.82 um reference pfet at ss_cold. The fit reads 2 to 5 % low, which the settling margin of 3 covers.

The reference pfet at vrefp is 7 mV over the floor at ss_cold. A spec with vrefp above 1.3 V, or a pfet threshold a little higher, would be refused there.

## Refusals

Every refusal names the key of the specification whose value decides it, and the corner and voltages where it falls.

| refusal | key named |
|---|---|
| a series switch with no device over the floor | overdrive_floor |
| no vcms from vcm down keeps the bottom-plate and summing switches over the floor | vcm, overdrive_floor |
| the island falls under −0.2 V in the transfer step | swing |
| a clock with no track window | fs |
| a Cs pair over 15000 um² of MIM | resolution, swing |
| the floating-plate step over 0.2 V | input_min_width, or settling_margin when the on-resistance sets the input width |
| a bootstrap capacitor past the kit's 30 um side | as the floating-plate step |
| a bottom-plate delay that does not settle in 10 rounds | fs |
| the plain sampler under the floor at 0 V, a level outside its range, a level under the model's threshold | overdrive_floor |
| the CMOS alternative with both devices under the floor | overdrive_floor |

A specification that cannot be read names its own key, as given under Specification.

## Another specification

tests/cases/sizer/small.tcl is a sensor front end of 12 bit at OSR 128 and 1 MHz, with a 1.2 V differential swing (references 1.2 and 0.6 V), an overdrive floor of 0.15 V and input_min_width at the kit's 0.42 um. `bin/borsamp size tests/cases/sizer/small.tcl OUT` on the committed constants prints:

| item | value | set by |
|---|---|---|
| Cs | 4 × 3.62 um units, 0.114 pF at tt, 0.096 pF at ff | kT/C at 125 C needs 0.0961 pF |
| vcms | 0.84 V | bottom-plate and summing switches at the floor |
| window, tau, series resistance | 489.3 ns, 16.17 ns, 121.4 kohm at 0.133 pF (ss) | |
| input switch | 0.42/0.15 um, 3260 ohm | input_min_width; the resistance needs 0.02 um |
| bottom-plate and summing switches | 0.42/0.15 um, 10.8 kohm | the kit's least width |
| reference gate | nfet 0.42/0.15 um, pfet 1.65/0.15 um, 9.1 kohm | the kit's least width |
| floating-node step | 0.123 V | ff_hot, input 0.6 V |
| bootstrap capacitor | 6.64 um square, 79.8 fF | 90.0 % of VDD on the gate at ff_hot; every device of the bootstrap cell at the kit's 0.42 um |

Test small-1.2 holds the kT/C need within 1 % of a hand calculation (0.09607 pF), and small-1.3 holds every width and MIM side against the least sizes of the kit's Magic device generators. With the default floor of 0.3 V this specification is refused, because the reference pfet at vrefp 1.2 V is only 0.198 V over its fitted threshold at ss_cold. It sizes up to a floor of 0.197 V, and 0.198 V is refused at ss_cold (0.1976 V). The floating-node bound is met up to an input switch of 0.72 um (0.1985 V at ff_hot and 0.6 V) and refused from 0.73 um (0.201 V), so the 4.2 um of the default specification is refused here.

## Proof on the plain sampler

The predict bench (benches/predict/predict.tcl, a command bench of signoff/nsampler.toml) holds the sizer's plain-sampler figures against ngspice on the extracted nsampler at each of the seven corners. It takes the input range, the five levels across it and the predictions from the package, which are the figures that `bin/borsamp predict CORNER LEVEL` prints. A level outside the range is refused by the sizer, and the bench then exits with that error and prints no figure. Each corner makes three ngspice runs with one thread, in ron/, step/ and edge/ under the corner's run folder.

| figure | simulation | read as |
|---|---|---|
| on-resistance | `op`, gate at VDD, input at the level, out 10 mV above it | 10 mV over the current in the input source |
| time constant | transient, gate at VDD, input stepping down by 10 mV onto the level in 1 ps | least-squares slope of ln(out − in) while it falls from 5 mV to 0.5 mV |
| pedestal | transient, input at the level, gate falling from VDD to 0 V in 20 ps | out − in 1 ns after the edge less out − in at its start, as a magnitude |

Out is kept above the input in the DC and step runs, so the input is the source terminal and sits at the level, as the sizer assumes for Vgs and Vsb, and no junction is forward biased at 0 V. The transient runs use a maximum time step of 1 ps against a shortest simulated time constant of 57 ps, with reltol 1e-6, vntol 1 nV and abstol 1 fA. At tt, ngspice's default tolerances and a 0.25 ps step each moved the time constants by less than 0.01 % and the pedestals by less than 0.5 uV, and a fit window of 2 mV to 0.1 mV lowered the time constants by up to 0.3 %. The held level drifts by about 0.1 uV/ns at ff_hot. The 20 ps edge is fast against every time constant, as the sizer's formula assumes. At tt and 0 V a 2 ps edge raised the pedestal by 1.9 % and a 200 ps edge lowered it by 15 %.

The error of a figure is |simulated − predicted| / simulated, and each row is the greatest over the five levels (0, 0.1747, 0.3495, 0.5242 and 0.699 V). The bench also prints every level's values as level_lN, ron_sim_lN, ron_pred_lN, tau_sim_lN, tau_pred_lN, pedestal_sim_lN and pedestal_pred_lN (N = 0 to 4, in V, ohm and s).

### Result

`signoff run signoff/nsampler.toml -j 8`, run by .ci/run on a clean clone of commit d1ee5d5, with the channel-charge term at the model's threshold, gave these errors in percent. The pedestal errors of the run on commit dee96ae, when the term still took the fitted vt0, are given beside them. The on-resistance and time-constant errors did not change. Mismatch was not simulated.

| corner | ron_error_pct | tau_error_pct | pedestal_error_pct, fitted vt0 (dee96ae) | pedestal_error_pct, model vth (d1ee5d5) | worst level now |
|---|---|---|---|---|---|
| tt | 7.29 | 11.86 | 12.36 | 7.26 | 0 V |
| tt_cold | 7.52 | 11.96 | 13.61 | 9.34 | 0.699 V |
| tt_hot | 7.53 | 12.19 | 15.91 | 12.11 | 0 V |
| ss_cold | 7.31 | 11.22 | 11.48 | 10.75 | 0.699 V |
| ss_hot | 6.80 | 10.95 | 15.07 | 10.84 | 0 V |
| ff_cold | 8.60 | 13.61 | 15.35 | 7.90 | 0.699 V |
| ff_hot | 7.74 | 13.04 | 17.70 | 13.49 | 0 V |
| limit | 25 | 25 | 50 | 50 | |

Every row is met at every corner, and the run ended SIGNOFF PASS nsampler. The worst on-resistance and time-constant errors fall at 0 V, where the channel carries the most charge and the fitted on-resistance is furthest off.

The predicted on-resistance is low by 6.8 to 8.6 % at 0 V, high by 4.9 to 5.7 % at 0.5242 V and within 6.6 % elsewhere, which is the shape error of the square-law fit at L = 0.18 um. The simulated time constant is higher than predicted by 10.9 to 13.6 % at 0 V. That is the on-resistance error plus the extracted wiring on out (48.2 fF to vss and 1.6 fF to in, about 5 % of Cs), which the prediction, Cs + W Cj(Vin), leaves out. On the schematic netlist at tt and 0 V, the simulated time constant is within 1 % of the simulated on-resistance times the MIM capacitance (test predict-4.1).

The fitted vt0 is 60 to 130 mV below the model's own threshold at zero bias (0.621 against 0.704 V at tt, 0.540 against 0.612 V at ff_hot), because the fit trades vt0 against kp. With the fitted vt0 the channel charge was predicted 19 to 28 % over the model's, and the pedestal 0.5 to 18 % over the simulation. With the model's threshold the greatest pedestal error fell from 17.70 to 13.49 %, and it fell at every corner. At 0 V the prediction is still over the simulation, by 4.6 to 13.5 %, most at the hot corners. About 5 % of that is the wiring on out, which the prediction leaves out. At 0.699 V, where the overlap feedthrough is about two thirds of the prediction, the prediction is now under the simulation at tt_cold, ss_cold and ff_cold, by up to 10.7 % (ss_cold), and under by 5.9 % at tt, where the fitted vt0 had put it 2.8 % over. The cause of the shortfall at the top of the range was not analysed.
