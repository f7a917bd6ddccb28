# Sampler

The sampler is one branch pair of the first integrator of a second-order 1-bit modulator: a differential bottom-plate sampler whose capacitors also carry the DAC charge. In the sampling phase each side's capacitor holds the input against vcms. In the transfer phase its input-side plate is driven to vrefp or vrefn, as the DAC decision selects, and its island gives up its charge to the summing node of the integrator. The bottom-plate switch on the island opens first (p1e), so the charge is fixed before the input switch starts to turn off and the input switch's channel charge does not depend on the input to first order.

cells/sampler.spice is typed out from design/sizes.tcl by cells/netlist.tcl (`make cells`). It contains only sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__cap_mim_m3_1 devices, and sub-cells are repeated rather than multiplied.

## Nodes

| node | capacitor plate | sampling (p1, p1e) | transfer (p2dp or p2dn, p2e) |
|---|---|---|---|
| platep, platen | met3, the MIM's second terminal | inp or inn through the bootstrapped switch on p1 | vrefp or vrefn through a transmission gate, chosen by the DAC decision |
| islandp, islandn | capm, the MIM's first terminal | vcms through an nfet on p1e | sump or sumn through an nfet on p2e |

With p2dp asserted, side p is driven to vrefp and side n to vrefn. With p2dn asserted the references are exchanged. The plate connections are held by cells/connections.tcl (design review finding DR5), which tests connections-1.1 to 2.10 run on the generated netlist and on broken copies in tests/cases/sampler/.

## Ports

| port | direction | meaning |
|---|---|---|
| inp, inn | in | differential input, common mode 0.9 V |
| vrefp, vrefn | in | DAC levels, 1.3 V and 0.5 V |
| vcms | in | summing-side common mode, 0.70 V |
| sump, sumn | inout | summing nodes of the integrator |
| p1, p1e | in | sampling phase, late and early |
| p2e | in | transfer phase, early |
| p2dp, p2dn | in | transfer phase gated by the DAC decision and by its inverse |
| vdd, vss | supply | 1.8 V and ground |

## Sub-cells

| cell | instances | contents |
|---|---|---|
| clkbuf | 5 | two inverters: the first makes the complement (outb), the second the buffered phase (out) |
| bootswitch | 2 | the input switch and its bootstrap circuit |
| refswitch | 4 | nfet and pfet in parallel between the plate and one reference |
| caparray | 1 | the MIM units of both sides and the dummy strips around them, whose plates are on vss |
| islandswitch | 2 | the bottom-plate switch to vcms (p1e) and the summing switch (p2e) of one island |

Every phase input goes through its own clkbuf, so each switch gate sees a drawn driver. The buffer's second stage is the 4 um nfet that the sizer's bottom-plate turn-off time assumes.

The bootstrap cell is of the Abo and Gray kind. While p1 is low, the capacitor's lower plate (bottom) is grounded, its upper plate (top) is charged to VDD through a pfet whose gate is the switch gate, and the switch gate is discharged through a guard nfet (gate at VDD) in series with the discharge nfet. When p1 rises, the pass pfet joins top to the switch gate and the bottom follower joins bottom to the input, so the gate rides at the input plus the capacitor's share of VDD. The pass pfet's gate (pgate) follows bottom while p1 is high, through the follow nfet and, above that nfet's threshold, the relay nfet, whose gate is the switch gate. While p1 is low pgate is lifted to VDD, or tied to top by the tie pfet. The three pfets whose diffusions reach top sit in an n-well tied to top, which is the highest node of the cell while the switch is on.

The shares of the cell were set against the kit's operating range (see Device stress). The guard nfet is the kit's low-threshold nfet, so it starts to carry the gate's charge with its source higher and has no more than 1.95 V across it in the stress runs. The discharge and ground nfets are narrow and 0.5 um long, so the guard node and bottom fall slowly at the end of p1 and the gate and the precharge pfet can follow them. The precharge pfet is twice the input switch, so that it refills top while the gate takes its charge at the start of p1.

| device | from, to | gate | width/length, um |
|---|---|---|---|
| XS, input switch | in, out | gate | 4.20/0.15 |
| XC, bootstrap capacitor | top, bottom | | 15.90 square |
| XB, bottom follower | bottom, in | gate | 2.10/0.15 |
| XPC, precharge pfet | top, vdd | gate | 8.40/0.15 |
| XPS, pass pfet | top, gate | pgate | 1.05/0.15 |
| XT, tie pfet | pgate, top | gate | 0.42/0.15 |
| XF, follow nfet | pgate, bottom | clk | 1.05/0.15 |
| XR, relay nfet | pgate, bottom | gate | 1.05/0.15 |
| XL, lift pfet | pgate, vdd | clk | 1.05/0.15 |
| XG, guard nfet (low threshold) | gate, guard | vdd | 4.20/0.15 |
| XD, discharge nfet | guard, vss | clkb | 0.42/0.50 |
| XBG, ground nfet | bottom, vss | clkb | 0.42/0.50 |

The widths other than the input switch's are shares of it, set in the sizer (sizer/clock.tcl) with the lengths and the low-threshold list, and the sizer uses them to find the node that the capacitor shares its charge with. Test netlist-3.1 computes that node again from the generated netlist.

## Sizes

| item | size | set by |
|---|---|---|
| Cs | 4 × 15.53 um square MIM units per side, 1.967 pF at tt | kT/C at 125 C at the low-capacitance corner |
| input switch | 4.20/0.15 um | input_min_width |
| bottom-plate and summing switches | 4.45/0.15 um | settling at ss_hot, vcms 0.70 V |
| reference gates | nfet 3.81/0.15 um, pfet 14.94/0.15 um | settling at ss_cold, vrefp |
| bootstrap capacitor | 15.90 um square, 453.1 fF at ff_hot | 90 % of VDD on the gate at ff_hot, with the extracted boot-node wiring (doc/sizer.md) |
| clock buffer | nfet 2.00 and 4.00 um, pfet 5.00 and 10.00 um | the sizer's 4 um driver |
| bottom-plate delay | 0.7 ns | turn-off at ff_hot and 0.5 ns of skew |

The sizer and its rules are described in doc/sizer.md.

## Bench library

benches/lib/clocks.sp makes the phases from one XSPICE oscillator, the root clock, which is high for the track window and low for the transfer window. Both windows are half a period unless the instance sets track or transfer. Three delayed copies of the root (the start, the late edge and the early edge) are combined by XSPICE gates into p1, p1e, p2e, p2dp and p2dn, and dac_bridge drives the cell with 0.2 ns edges. The DAC decision is an analog input (above VDD/2 for d = +1), latched as p1 rises. While the hold input is above VDD/2 every phase stays low and the latch keeps its code. The early and late edges are the two buffers lateness and earliness, so exchanging them swaps the phases. Test lib-1.8 does that in a copy and finds p1e falling 0.7 ns after p1. The timing comes from benches/lib/sizes.sp, which benches/lib/parameters.tcl types out from the clock table of design/sizes.tcl. Tests lib-1.1 to lib-1.7 measure the phases against that table, lib-1.9 and lib-1.10 the longer windows, and lib-1.11 to lib-1.13 the hold input.

| phase | rises | falls |
|---|---|---|
| p1 | 0 ns | 95 ns |
| p1e | 0 ns | 94.3 ns |
| p2dp, p2dn | 100 ns | 195 ns |
| p2e | 100 ns | 194.3 ns |

The times are from the rise of p1. In a bench run the first p1 rises at 205.7 ns, and p1 is already high from 0 to 100.7 ns.

benches/lib/readout.sp is the ideal integrator on each summing node: a voltage-controlled source of gain 1e5 around vcms, a feedback capacitor equal to the nominal Cs (1.967 pF) and a switch that clears it while p1 is high. Each output is read 2.5 ns after p2dp or p2dn falls, before p1 rises again. The differential output of a cycle is then (Vin − d · 0.8 V) · Cs/Cf. Test lib-2.1 checks the sense and scale of the readout with an ideal capacitor whose plate falls by 0.8 V.

## fft bench

benches/fft.sp drives a sine of 1.6 V peak-to-peak differential at bin J of N samples, J odd and prime near 1 MHz, with the DAC code held at d = +1. Sixteen start-up cycles are dropped, and the N outputs that follow are written to fft.record in the run folder. benches/post/fft.tcl takes the rectangular-window transform (tcllib's math::fourier) and prints fft.sfdr_db, the fundamental against the largest other bin from 1 to N/2, and the second and third harmonics in dBc (fft.hd2_dbc, fft.hd3_dbc). The fixed code puts the DAC term, −0.8 V, into bin 0, which is left out (design review finding DR4). The magnitudes are not scaled to one side, so a term at N/2 counts twice a sine of its amplitude and the SFDR errs low.

CI runs N = 256 at J = 53 (1.035 MHz). `make fft-long` runs N = 4096 at J = 821 on the schematic at every corner. The transient keeps a largest step of 2 ns and reads the output on a 0.1 ns grid, with reltol 1e-4 from signoff/sampler.toml.

## Pedestal, settle, droop and offset benches

These benches read the same integrator outputs as the fft bench, one per cycle, together with the differential input at mid-track and the DAC decision that the transfer phase applied (from p2dp and p2dn). Each deck writes them to a record in the run folder as groups of case, vin, code and output lines, which benches/post/record.tcl reads, and a Tcl post script prints the figures. Every figure is referred to the input by dividing by the gain Cs/Cf that the bench measures from its own outputs, so the capacitance corners do not scale it.

| bench | stimulus | DAC term removed by | figure |
|---|---|---|---|
| pedestal | 17 DC levels from −0.8 to 0.8 V differential, code alternating, three start-up cycles at the first level and then two cycles a level | the code as a regressor of the least-squares fit a·Vin + b·d + c, with one cycle of each code at every level | pedestal.pedestal_uv, the largest residual over a |
| settle | Vin at +0.8 and −0.8 V with the code held opposite, so the plates step 1.6 V differential in every phase; cycle 3 read with the normal windows, with the track window ten times longer and with the transfer window ten times longer | the same input and code in the three runs | settle.settling_uv (track window) and settle.transfer_settling_uv (transfer window), the larger end of each |
| droop | the settle bench's inputs and code; cycle 3 read as usual, and cycle 4 read after one extra period of hold | the same input and code in both reads | droop.droop_uv, the larger end |
| offset | Vin = 0, code alternating, one start-up cycle and one code pair | the mean over one cycle of each code | offset.offset_mv; signoff takes the mean and 3 sigma of 40 mismatch samples at each corner |

The pedestal deck also writes drive.record in its run folder: for every cycle, inp and inn and each input switch's gate minus its input, 5 ns before the bottom-plate switch opens. No row judges it. The datasheet plots it at ss_cold and ff_hot. On the extracted cell the drive is 1.672 to 1.701 V at ss_cold and 1.573 to 1.650 V at ff_hot over the input range (run of 2026-12-25 11:25 UTC on the working tree of 840ebe2 with this deck), against the sizer's 1.620 V at ff_hot, VDD times its charge share of 0.9.

For the longer windows the root clock's high or low time is five periods, so p1 lasts 995 ns against 95 ns, or p2e 994.3 ns against 94.3 ns. The droop bench's hold input is high from 2 ns after the root clock falls in cycle 4 to 2 ns after it falls in cycle 5. That removes the transfer phase of cycle 4 and the track phase of cycle 5, so the island of cycle 4 floats for one more period, and the integrator is not reset before its transfer. The pedestal bench steps its input 2 ns into the transfer phase before each new level, while the input switches are open. The offset bench's start-up cycle charges the bootstrap capacitors from the operating point. In a run with no start-up cycle and three code pairs, the first output differed from the later ones of the same code by 0.4 uV at tt and 4.0 uV at ss_cold, and the later ones agreed within 0.9 uV (`signoff sim signoff/sampler.toml offset --samples 0 --at startup=0 --at pairs=3` on 5fee528).

The transfer-window run is the proof of the reference gates that the sizer sized at ss_cold (borsamp:sizer:dac_switches), and the settle bench at ss_cold covers the bottom-plate and summing switches at vcms (design review finding DR2).

Each deck states its largest step as max_step, 2 ns. `make convergence` runs the pedestal, settle and droop benches at tt and ss_cold with the options of signoff/sampler.toml and again with reltol ten times and the largest step four times smaller, and benches/convergence.tcl fails if a figure moves by a tenth of its limit or more (design review finding DR7). The record is in doc/budget.md.

## Results on the schematic

The fft bench at N = 256 in `.ci/run` on a clean clone of f43fe48 (`signoff run signoff/sampler.toml`, schematic, reltol 1e-4, largest step 2 ns) gave these figures. The limit is 75 dB, and 85 dB is the stretch.

| corner | sfdr_db | hd2_dbc | hd3_dbc |
|---|---|---|---|
| tt | 108.88 | −133.95 | −108.88 |
| tt_cold | 111.09 | −131.99 | −111.09 |
| tt_hot | 107.25 | −131.09 | −107.25 |
| ss_cold | 108.64 | −131.81 | −108.64 |
| ss_hot | 104.91 | −128.17 | −104.91 |
| ff_cold | 115.55 | −138.03 | −115.55 |
| ff_hot | 111.20 | −129.83 | −111.20 |

In `.ci/run` on 5fee528, whose clock edges come 1 ps later, the same bench gave 104.96 to 115.57 dB, within 0.08 dB of these figures. The third harmonic sets the SFDR at every corner. The tt deck of that run, run again by ngspice with reltol 1e-5 and a largest step of 0.5 ns, gave 108.92 dB (HD2 −131.94 dBc, HD3 −108.92 dBc) in 220.6 s against 88 s, so the options move the SFDR by 0.04 dB there. The planning run at this design point, with ideal capacitors and a simpler bootstrap cell, gave 109 to 114 dB at tt, ss_cold, ss_hot and ff_hot, and these figures lie within about 4 dB of it. The fundamental read from the same records, over the 0.8 V input amplitude, is 0.99989 at tt, 1.1284 at ss_cold and ss_hot and 0.8792 at ff_cold and ff_hot. That is Cs/Cf, for the sizer's Cs at the high and low capacitance corners over the nominal is 1.1286 and 0.8790. Bin 0 holds the DAC term, 0.8 V times the same ratio.

`make fft-long` on commit 8486c68 (N = 4096, J = 821, the same options) gave these figures, within 0.6 dB of the 256-point ones.

| corner | sfdr_db | hd2_dbc | hd3_dbc |
|---|---|---|---|
| tt | 109.25 | −135.24 | −109.25 |
| tt_cold | 111.45 | −134.27 | −111.45 |
| tt_hot | 107.61 | −131.01 | −107.61 |
| ss_cold | 108.90 | −129.01 | −108.90 |
| ss_hot | 105.30 | −128.19 | −105.30 |
| ff_cold | 116.09 | −134.33 | −116.09 |
| ff_hot | 111.62 | −129.79 | −111.62 |

An ngspice run at ff_hot, the sizer's drive corner (test bootstrap-1.1), gives 1.621 to 1.647 V between the input switch's gate and its input during p1, for inputs from 0.5 to 1.3 V. The sizer's share is 0.9001 of 1.8 V, or 1.620 V, with a 5 fF wiring allowance that the schematic does not have.

The bottom-plate switch's gate passes vcms + 0.5 V 0.66 to 0.69 ns before the input switch's gate has fallen by 10 mV, at tt, ss_cold, ss_hot, ff_cold and ff_hot with the input at 1.3 V (ngspice transients of the generated cell with benches/lib/clocks.sp). The sizer's 0.7 ns delay therefore opens the island first at every corner that was run.

With the bootstrap capacitor cut to a tenth (3.10 um square, 21.1 fF at tt) the gate drive fell to 0.99 to 1.08 V at tt and 0.83 to 1.19 V at ff_hot, and the fft bench gave 69.9 dB at tt, 71.8 dB at ss_cold, 75.8 dB at ss_hot and 55.6 dB at ff_hot (`signoff sim signoff/sampler.toml fft --schematic` on a copy of f43fe48 with the side changed). The planning run gave 30 to 35 dB. The switch still conducts over the whole range here, so the loss comes from the input-dependent on-resistance while tracking, and the 75 dB row fails at three of these four corners.

The pedestal, settle, droop and offset benches in `.ci/run` on a clean clone of 5fee528 (`signoff run signoff/sampler.toml`, schematic, reltol 1e-4, largest step 2 ns) gave these figures. The offset columns are the mean and 3 sigma over 40 mismatch samples at each corner.

| corner | pedestal_uv | settling_uv | transfer_settling_uv | droop_uv | offset mean, mV | offset 3 sigma, mV |
|---|---|---|---|---|---|---|
| tt | 0.974 | 0.120 | 1.939 | 0.215 | −0.0032 | 0.0243 |
| tt_cold | 1.113 | 0.051 | 0.819 | 0.283 | −0.0034 | 0.0252 |
| tt_hot | 1.243 | 0.912 | 2.303 | 0.271 | −0.0031 | 0.0229 |
| ss_cold | 0.890 | 0.855 | 1.234 | 0.771 | −0.0032 | 0.0241 |
| ss_hot | 0.609 | 0.300 | 0.922 | 0.216 | −0.0029 | 0.0215 |
| ff_cold | 1.036 | 0.043 | 3.219 | 0.160 | −0.0033 | 0.0243 |
| ff_hot | 1.187 | 6.423 | 0.734 | 0.053 | −0.0035 | 0.0260 |

The limits are 200 uV for the pedestal, 50 uV for settling and droop and 1 mV for |mean| + 3 sigma of the offset, so each row is met on the schematic with a wide margin. In `make convergence` the pedestal, settling and droop figures at tt and ss_cold fell from 0.12 to 0.97 uV to 0.007 to 0.026 uV with the tighter options (doc/budget.md), so at those corners the figures above are the simulator's error rather than the circuit's. The other corners were not run with the tighter options.

At ff_hot the settling figure comes from the reference run, not from the normal one. Over the 1 us track window the bootstrapped gate drive falls from 1.62 to 1.40 V with the input at 1.3 V, against 1.63 to 1.62 V over the normal window, so the input switch turns off from another on-resistance and with less channel charge (an ngspice run of the settle deck at ff_hot that also printed the gate drive).

The transfer figure is the proof of the reference gates: with the transfer window ten times longer the output moves by at most 3.2 uV, at ff_cold, so borsamp:sizer:dac_switches is closed. The mean offset of about −3 uV is nearly the same at every corner because every corner draws the same 40 seeds. Without mismatch the offset at tt is 0.2 uV (the nominal run of test hand-1.1).

Test hand-1.1 widens one bottom-plate switch by 10 % in a copy of the cell and finds the offset moved by 0.139 mV, against 0.141 mV for the step that the extra 0.445 um of width alone gives an island of Cs (a second ngspice run). Test hand-2.6 compares the droop with a 1 GOhm leak planted on islandp in a copy of the cell (48.4 and 53.7 uV at the two ends) with the leak's current at the island's mean voltage over the longer hold (48.5 and 53.9 uV). The island floats with its plate at 0.48 to 0.53 V there, because the input switch's charge pulls both down once it opens, so test hand-2.3, which assumed vcms, finds the bench at 0.75 of its hand value and is a listed miss. The island's real leakage, from an operating point of its two off switches at ss_hot and ff_hot, is the 1.42 pA of ngspice's junction gmin, the same on both sides (tests hand-2.1 and hand-2.2). It would droop each side by 0.14 uV in a period and cancels in the differential output. These figures are from `tclsh tests/bench/hand.test` on 5fee528.

## Layout of the sub-cells

Each sub-cell is a Magic Tcl script under layout/ that reads design/sizes.tcl and writes build/gds/CELL.gds (`make layout`), so a changed specification redraws every cell with no edit. The devices come from the kit's generators, and each MOS device sits in its own tap ring: a p-tap tied to vss around an nfet, an n-tap tied to its well's net around a pfet. Every port of the cell's .subckt is labelled on metal in the top cell. The islandswitch subcircuit holds the bottom-plate and summing switches of one side, so that the layout and the netlist have the same sub-cells. The refswitch cell is one transmission gate, as in the netlist, and the sampler will place two of them on each side.

| cell | in the sampler | devices | width × height, um | area, um² | wiring, fF |
|---|---|---|---|---|---|
| clkbuf | 5 | 2 nfets, 2 pfets | 8.40 × 20.37 | 171.11 | 17.56 |
| bootswitch | 2 | 8 nfets, 4 pfets, 1 MIM | 20.30 × 22.56 | 457.89 | 68.33 |
| refswitch | 4 | 1 nfet, 1 pfet | 4.25 × 24.32 | 103.36 | 16.77 |
| islandswitch | 2 | 2 nfets | 6.40 × 7.31 | 46.78 | 4.74 |
| caparray | 1 | 8 MIM units and 12 dummy strips | 84.74 × 54.40 | 4609.90 | 297.86 |

Areas and wiring are the figures of `signoff run signoff/subcells.toml` on fa8fc0c (clkbuf as in the stress repair, refswitch and islandswitch as on 4f7c9a0), and the sub-cells add up to 6 853 um² before the top-level wiring and the guard ring. Pictures of each cell, made from the GDS by doc/pictures/layout_png.py (`make pictures`), are in doc/pictures/.

In clkbuf the nfets sit in a row on the vss rail and the pfets in a row under the vdd rail, and the gates are joined across the gap between the rows. The bootswitch places its nfets in a row on the vss rail, the tall ones (switch, follower, guard) on the left, and the relay nfet last, its ring merged with the follow nfet's. The tall precharge pfet stands on the rail at the right end, the tie and pass pfets share its well in a row over the short nfets, and the lift pfet has a vdd well of its own at the row's left end. The capacitor lies over both rows left of the precharge pfet, and a stack on the precharge strap meets its top plate. Each device's ring follows its own length, so the 0.5 um discharge and ground nfets take wider columns. The script reads the low-threshold list of the sizes and draws the guard nfet as the kit's nfet_01v8_lvt. The extracted boot node carries 17.01 fF of wiring (design/parasitics.tcl), most of it the larger top well under the precharge pfet.

## Capacitor array

The caparray holds the 4 units of each side as cap_mim_m3_1 units of 15.53 um in two rows of four, P N N P over N P P N, on a pitch of 18.63 um in x and 22.81 um in y. The upper row is mirrored left to right, so the array is point-symmetric about its centre and each side's wiring is the other's turned by 180°. Each unit's capm plate (the island) is wired on met4 and its met3 plate on met3, side by side in the channels between and beside the rows and never stacked. Side p's buses run in the channel under the lower row and side n's in the channel over the upper row, and both end inside the array at the ports.

A ring of 12 dummy strips on vss closes round the units, one cap_mim_m3_1 strip 2 um wide along each outer unit edge. Each strip is as long as its edge, and the outer strips of the lower and upper rows are 1 um longer, so that the corner units have a dummy across each diagonal. Each strip's capm is tied to its met3 on met4, and the strips' met3 is joined across the gaps and round the corners into one ring, which carries the vss port. The strips keep the 1.34 um that Magic's rule capm.11 asks between a capm and unrelated met3, from the units' contact strips and from the island stacks that the sampler places on the buses. The cell is 84.74 × 54.40 um, 4609.90 um², against 9448.32 um² with the 16 full-size dummy units it had before. The script stops with an error for an odd unit count, which this pattern cannot place.

![caparray](pictures/caparray.png)

checks/centroid.py, the project's own check of the array, reads the built GDS with KLayout (`make centroid`, run before `make signoff`). It finds each unit by its capm shape and its two nets by the connectivity of via3 over the capm to met4 and of met3 through via3 beside the capm or via2 to the port labels. It passes only if all units have one size, lie on one regular grid within one grid step (0.005 um), have the plates of one side (or both on vss for a dummy), are as many on each side, give centroids that agree within one grid step, and have at each of the eight neighbouring sites of every active unit either a unit or a dummy strip. A strip is a capm with both plates on vss that is narrower than the units in one axis. It takes no grid site, and it stands in for a neighbour when its capm overlaps the window between the unit's capm and the neighbouring site's centre and, for an edge rather than a corner, spans the unit's whole edge. On the built array it reports 8 units, 12 strips and both centroids at (46.575, 34.215) um. Its 61 tests in tests/checks/centroid.test draw small arrays from the text fixtures in tests/cases/centroid/ with tests/checks/array_case.py: one that passes and one failing case for each defect, cases one grid step inside and just past each bound, and unreadable inputs, which exit 2. Of them, centroid-8.1 to 8.17 draw strips: a ring of strips that passes, the same ring with one edge's strip missing, strips one and two grid steps short of an edge and of a corner's window, a strip beyond the window, a strip with a plate off vss, a vss square narrow in both axes and a ring of strips and dummy units together. Two limits of the check are known. Labels are matched by name, so a separate piece of metal with the right label counts as that net, and a capm that is not a rectangle is measured by its bounding box.

## Sign-off of the sub-cells

signoff/subcells.toml lists the five sub-cells, each with its layout and cells/sampler.spice as schematic, so that `make signoff` runs DRC (Magic and KLayout), LVS and extraction on each of them alone. Its rows are the project's own and judge the extracted caparray on the array bench (benches/array.sp). The bench drives each met3 plate in turn with 1 V of ac at 1 MHz while every other port is held at ac ground, reads each side's Cs from the current into its island, and compares it with one kit unit as drawn, driven in the same run. It prints cs_p_ff, cs_n_ff, reference_ff (the units at the run's corner), cs_error_pct (the larger side) and side_mismatch_pct.

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| cs_error_pct | 1 % max | 4.599 | 4.075 | 5.231 |
| side_mismatch_pct | 0.1 % max | 0 | 0 | 0 |
| cs_p_ff and cs_n_ff | | 2057.36 | 2310.21 | 1819.85 |
| reference_ff | | 1966.90 | 2219.75 | 1729.39 |

The figures are from `signoff run signoff/subcells.toml` on fa8fc0c, the array with its ring of strips. With the ring of dummy units before it, cs_error_pct was 4.607, 4.083 and 5.240 %. At tt the sizer's Cs is 1967 fF, and the extracted array gives 2057.36 fF on each side. The difference is 90.46 fF at every corner (90.62 fF with the dummy units), and it is all a parasitic capacitor between each island and its own plate in the pex netlist. Magic's extraction counts 84 aF/um² from the met4 over each capm plate to the met3 under it, but the capm plate lies between them and shields that path. One generator unit extracted alone gives 21.98 fF between its plates for that reason, and the four units give 87.93 fF of the 90.46 fF. The rest, 2.53 fF, is the island's met4 crossing its own plate. Less the per-unit count, the array gives 1969.43 fF against 1966.90 fF, 0.13 % over. The row stays open as a tool row of signoff/pending, and test array-4.1 makes that comparison on every run of the tests (it rebuilds the one-unit extraction with Magic and reads the array from `signoff extract`). Note that the extracted sampler carries the same count on each side, so its gain Cs/Cf is 4.6 % high in every bench. The benches divide by the gain that they measure, so no row moves with it.

The parasitics of each port in the pex netlist are given below, in fF. The two sides are equal, as the point symmetry makes them. The caparray has no substrate tap of its own, so its substrate is a separate node there, which the guard ring of the sampler will tie to vss.

| port | substrate | vss (dummies) | other side's plate | other side's island | own island or plate |
|---|---|---|---|---|---|
| platep, platen | 21.08 | 3.36 | 8.30 | 1.62 | 90.46 |
| islandp, islandn | 5.36 | 3.35 | 1.62 | 3.48 | 90.46 |

With the dummy units the plate carried 22.12 fF to the substrate and 4.65 fF to vss, and the island 6.32 and 3.28 fF. A hand estimate of a plate to ground, from the met3 area and perimeter of its four units (1108 um² and 266 um) and Magic's coefficients of 12.37 aF/um² and 40.99 aF/um, is 24.6 fF, against 24.44 fF extracted to the substrate and the strips together.

Tests array-1.1 to array-3.2 run the deck at tt on ideal capacitors given as a stand-in caparray, with loads and cross-couplings that the figures must not count. They find each side's Cs and the reference within 0.0001 fF of the hand values, the same error with either side the larger, 1.010 % and 0.119 % just past the rows' limits and 0.990 % and 0.091 % just inside, and a failed run for a missing caparray and for one without its vss port.

## Layout of the sampler

layout/sampler.tcl reads the five sub-cells' GDS and pin files and the array's frame file (build/gds/caparray.frame, which gives where its rows, channels and strips lie), places the sub-cells as instances and writes build/gds/sampler.gds. The device cells of each sub-cell file are renamed after that sub-cell as it is read, because the generator names a device cell by its parameters and two files can carry cells of one name. Every position comes from the pin files, the frame and the cells' outlines, so the cell is redrawn from design/sizes.tcl with no edit.

The array sits in the middle in its ring of dummy strips. Side p's two refswitches, turned by 90°, lie end to end under the lower row of units with its islandswitch between them. Side n's are the same cells turned by 180° about the array's centre, under the upper row, as the array's own wiring is. Only li, met1 and met2 are drawn under the plates. The plates are driven in both phases, so they shield the islands from the switches and lines beneath. Each refswitch's plate wire meets its side's plate through a via2 in the contact strip of the unit above it, and each island rises on met2 from the islandswitch to a stack on its island bus in the channel beside the row. The two bootswitches stand left of the array with each capacitor centred on its row, side n's the mirror of side p's about the array's middle. The five clock buffers stand, turned by 90°, in a column left of the bootswitches.

The phases run from the buffers on met3 to a band of met2 trunks between the column and the bootswitches, then along a channel on met3 under the array for side p and over it for side n, and then up or down a bus of met2 lines inside the array's pitch beside the first unit. There they turn into the row under the units, one height for each line. The references and vcms come from the right edge down lanes of met3 outside the array, then in on met1 lines along the lower edge of the lower row (the upper edge of the upper row for side n). vdd runs over side n's channel from the trunks to the lanes, with a drop into side n's row. Side p's row takes vss from the lanes and side n's from the strip ring. The inputs and summing nodes leave through the bottom edge (side p) and the top edge (side n), the clocks through the left and the references, vcms and vdd through the right.

No phase line runs beside another without a vss line between them in the rows, the channels and the trunk band, and the lines of the bus alternate with vss shields. In the first draw of this floorplan (attempt 1 under Area) the rows' lines stood 1.6 um apart without shields, with s2nb between s2p and s2e, and the channels and trunks put s2nb beside s1e and s2pb 1.2 um apart. s2nb carried 11.9 fF to s1e and 11.2 fF to s2pb, and the neighbours' rising edges lifted it, idle at vdd, 0.16 V over vdd through its buffer's first stage. That put XK2N outside the kit's range at all three stress corners.

A 0.8 um ring of p+ tap with its contacts, li and met1 closes round the whole cell and carries the vss port. Each pfet sits in its own n-tap ring from the generator, tied to its well's net, inside its sub-cell. checks/guard_ring.py (`make guard-ring`, run before `make signoff`) reads the built GDS with KLayout and passes only if the outermost p+ tap is a closed ring of tap under p+ implant outside any n-well, with licon, li, mcon and met1, joined to a vss label, and if every MOS gate, capm and n-well of the cell lies inside it. On the built sampler it finds all 94 of them inside (54 gates, 22 capm, 18 n-wells). Its 51 tests in tests/checks/guard_ring.test draw small cells from the fixtures in tests/cases/guard_ring/ with tests/checks/ring_case.py: a cell that passes, a failing case for each defect (a gap, the ring on another net or on none, a gate, a capm or an n-well outside, an n+ or unimplanted ring), cases a grid step inside and past each edge, and unreadable inputs, which exit 2. The check matches the net by its label, so a short between vss and another net through the ring is left to LVS. A ring with an outside notch larger than its hole would be reported open, which fails safe.

The cell is 149.87 × 81.20 um, 12 169 um², against the stretch row of 15 000 um². The table gives the sums of the capacitors on each net in the netlist of `signoff extract signoff/sampler.toml sampler`, on the layout of the stress repair (fcd95b9) and on this one.

| net | wiring before, fF | wiring after, fF |
|---|---|---|
| islandp, islandn | 108.41, 108.41 | 109.67, 109.56 |
| platep, platen | 145.65, 145.65 | 205.82, 203.98 |
| xip_top, xin_top | 36.45, 36.53 | 36.40, 36.41 |
| xip_gate, xin_gate | 7.50, 7.50 | 7.52, 7.52 |
| sump, sumn | 6.99, 6.80 | 5.18, 6.03 |

Of each island's figure 90.46 fF is Magic's count under the units (see Sign-off of the sub-cells). The plates grew by 60 fF, because the switches, their lines and the phase bus now lie under them, which the plates' drivers see and the charge does not. The sizer takes the boot node's and the floating pairs' wiring from the same netlist (doc/sizer.md, Wiring from the layout). The boot node fell from 17.08 to 17.01 fF, which moved the bootstrap capacitor from 15.91 to 15.90 um (453.7 to 453.1 fF at ff_hot), and the floating pair rose from 57.75 to 113.78 fF, which lowers the floating step of the input switch's channel charge from 32.5 to 18.8 mV. No other size moved. The two sides' summing nodes differ, because sumn's wire crosses side n's phase channel on its way to the top edge, while side p's channel does not reach sump's wire.

![sampler](pictures/sampler.png)

## Area

The first full assembly was 222.84 × 117.23 um, 26 124 um². Its array was ringed by 16 full-size dummy units (9448 um² for the array alone), the switches stood in a column beside each side of it, the clock buffers sat in a row below it, and a bus of phase and supply lines ran round all of it. The compaction keeps the circuit and every row. The dummies became strips, the switches went under the units, the phase bus moved inside the array's pitch and the bootstrap capacitors joined the rows. Three attempts were drawn and judged. Each passed Magic's and KLayout's DRC and LVS (`signoff run signoff/sampler.toml --only drc,lvs`), and the centroid check passed on the array of all three (8 units, 12 strips, both centroids at (46.575, 34.215) um).

| attempt | tree | area, um² | guard ring | sfdr_db | pedestal_uv | settling_uv | droop_uv | offset_mv | stress_ns |
|---|---|---|---|---|---|---|---|---|---|
| before | fcd95b9 | 26 124 | pass, 96 of 96 | 106.21 ss_hot | 0.690 ff_cold | 1.096 ff_hot | 0.234 tt_hot | −0.0358 tt_cold | 0.096 ss_cold |
| 1, strips, switches under the units, bus in the pitch, no shields | working tree of fcd95b9, not committed | 11 480 | pass, 94 of 94 | 106.07 ss_hot | 0.162 tt_cold | 0.989 ff_hot | 0.080 tt_cold | 0.0269 ss_cold | 0.251 ss_cold, 0.217 to 0.251 at all three |
| 2, lines reordered | working tree of attempt 1, not committed | 11 511 | not run | not run | not run | not run | not run | not run | 0.095 ss_cold, 0.020 ff_cold, 0.018 ff_hot |
| 3, vss shields between the lines | fa8fc0c | 12 169 | pass, 94 of 94 | 105.98 ss_hot | 0.0983 ff_hot | 0.0852 tt_hot | 0.0650 ff_cold | 0.0312 tt_cold | 0.095 ss_cold, 0.0015 ff_cold, 0 ff_hot |

Attempts 1 and 3 are whole runs of `signoff run signoff/sampler.toml -j 8`. Attempt 2 was judged by `signoff sim signoff/sampler.toml stress` alone, because it only moved lines. Each figure is the row's worst over the seven corners (three for stress), with its corner. The offset column gives the worst of mean − 3 sigma and mean + 3 sigma. Attempt 1 met every binding row, but its phase lines overshot as told under Layout of the sampler. Reordering them so that no idle line stood beside one rising on the same edge brought ss_cold back to the precharge pfet's 0.095 ns, but s2nb still rose 0.10 V over vdd beside s2pb at the end of the transfer. Vss lines between all phase lines in attempt 3 restored the stress figures of the layout before, at 689 um² more than attempt 1.

The area row is met by attempt 3, at 81 % of the stretch limit. The bootstrap devices and the clock buffers were left beside the array rather than under it. The bootstrap cell joins its devices to its capacitor's lower plate on met3, which cannot lie under a plate of the array, so the cell stands whole at the end of the rows. The units' undersides hold the switch row and the shielded lines, with no height left for a buffer, so the buffers stand next to the bootstrap cells, where s1 and s1b stay short. Moving the buffers under the array would save about 20 um of the cell's width, and is left for a later floorplan.

### Coupling to the sampled nodes

`make coupling` (`tclsh checks/coupling.tcl BEFORE AFTER`) sums the capacitance between each phase line and bootstrap node and each island and summing node in two extracted netlists, and marks a pair that grew by more than half. Before is the extraction of fcd95b9 (tests/cases/coupling/sampler.spice), after that of fa8fc0c. Its 23 tests in tests/checks/coupling.test hold hand sums of small netlists, a pair at exactly 1.5 times and one just past it, the largest change picked with unequal changes in both orders, and a missing, empty or garbled netlist and a listed net that either netlist does not reach, which must fail. Test coupling-5.2 holds the total on sump in the extraction of fcd95b9 against a sum of its seven capacitors worked out by hand. No bootstrap node and no phase port couples to an island or summing node in either.

| aggressor | islandp before, after | islandn before, after | sump before, after | sumn before, after |
|---|---|---|---|---|
| s1 | 0, 0 | 0, 0 | 0.072, 0 | 0, 0 |
| s1b | 0, 0 | 0, 0 | 0.074, 0 | 0, 0 |
| s1e | 0.091, 0.108 | 0.091, 0.108 | 0, 0 | 0.078, 0.061 |
| s2e | 0.074, 0.085 | 0.074, 0.085 | 0.087, 0.072 | 0.163, 0.133 |
| s2p | 0.022, 0.029 | 0.022, 0.029 | 0.093, 0 | 0.019, 0.061 |
| s2pb | 0, 0.036 | 0, 0.035 | 0.074, 0 | 0, 0.069 |
| s2n | 0, 0.063 | 0, 0.063 | 0.074, 0 | 0, 0.069 |
| s2nb | 0, 0.020 | 0, 0.021 | 0.069, 0 | 0, 0.062 |
| total | 0.186, 0.341 | 0.186, 0.341 | 0.542, 0.072 | 0.260, 0.455 |

Figures are in fF. The largest change of a single pair is s2p to sump, which fell by 0.093 fF. Ten pairs grew by more than half. s2pb, s2n and s2nb now reach each island, at 0.020 to 0.063 fF, the same on both sides within 0.001 fF, so they move the two islands together. Their step of 1.8 V over a side's 2.06 pF is at most 55 uV, common to both sides. The offset row shows whether it matters. Its worst |mean| + 3 sigma is 0.031 mV, against 0.036 mV before and a limit of 1 mV. s2p, s2pb, s2n and s2nb now reach sumn where its wire crosses side n's phase channel, at 0.061 to 0.069 fF, while sump lost every pair but s2e. That charge goes into the integrator with the decision, so it would read as a DAC term of the decision, which the pedestal fit takes out with its code regressor, or else as pedestal. The pedestal row, 0.098 uV worst against 200 uV, shows that it does not matter.

## Results after extraction

`signoff run signoff/sampler.toml` judges every row on the netlist extracted from build/gds/sampler.gds. The figures below are from `signoff run signoff/sampler.toml -j 8` on the working tree of 3a61559, before the phase-swap row was added to signoff/pending (reltol 1e-4, largest step 2 ns), next to the schematic figures of the run on 5fee528 above. The fault figures under Circuit faults come from the same run, and `.ci/run` on 594d7b5 met the same rows, caught the same two faults, and printed the same worst SFDR, 106.12 dB at ss_hot. The offset columns give the mean and 3 sigma of the 40 mismatch samples of each corner.

| corner | sfdr_db, schematic | sfdr_db, extracted | pedestal_uv | settling_uv | transfer_settling_uv | droop_uv | offset mean, mV | offset 3 sigma, mV |
|---|---|---|---|---|---|---|---|---|
| tt | 108.88 | 110.26 | 0.471 | 0.084 | 0.614 | 0.096 | −0.0122 | 0.0191 |
| tt_cold | 111.09 | 113.47 | 0.573 | 0.040 | 0.638 | 0.057 | −0.0114 | 0.0203 |
| tt_hot | 107.25 | 107.95 | 0.494 | 0.309 | 0.842 | 0.291 | −0.0115 | 0.0172 |
| ss_cold | 108.64 | 111.07 | 0.334 | 0.059 | 0.803 | 0.016 | −0.0086 | 0.0201 |
| ss_hot | 104.91 | 106.12 | 0.466 | 0.073 | 1.040 | 0.040 | −0.0100 | 0.0167 |
| ff_cold | 115.55 | 117.62 | 0.606 | 0.150 | 0.910 | 0.054 | −0.0172 | 0.0172 |
| ff_hot | 111.20 | 111.59 | 0.633 | 2.738 | 1.323 | 0.615 | −0.0119 | 0.0191 |

Every binding row is met at every corner after extraction, the SFDR by 31 dB at ss_hot, and the SFDR stretch row of 85 dB too. The extracted SFDR lies 0.4 to 2.4 dB above the schematic's of 5fee528, whose bootstrap capacitor was 10.14 um. The cause of the difference was not traced. The worst settling figure is again the reference run at ff_hot, where the gate drive sags over the long track window. The extracted Cs is 4.6 % over the drawn one (Magic's count under the units), and the benches divide by the gain they measure, so none of these figures moves with it.

### After the stress repair

The repaired bootstrap cell, the stronger clock buffers and the spaced phase lines (see Device stress) changed every extracted figure a little. The figures below are from `signoff run signoff/sampler.toml` on the working tree of the stress repair, before its commit, and `.ci/run` on 5e24ce1 printed the same worst figures, stress row and fault verdicts. The offset columns give mean − 3 sigma and mean + 3 sigma of the 40 mismatch samples of each corner.

| corner | sfdr_db | pedestal_uv | settling_uv | droop_uv | offset, mean − 3 sigma, mV | offset, mean + 3 sigma, mV |
|---|---|---|---|---|---|---|
| tt | 109.79 | 0.536 | 0.060 | 0.046 | −0.0339 | 0.0283 |
| tt_cold | 111.89 | 0.451 | 0.100 | 0.054 | −0.0358 | 0.0299 |
| tt_hot | 109.11 | 0.530 | 0.028 | 0.234 | −0.0310 | 0.0268 |
| ss_cold | 109.27 | 0.451 | 0.055 | 0.045 | −0.0344 | 0.0291 |
| ss_hot | 106.21 | 0.520 | 0.133 | 0.149 | −0.0298 | 0.0251 |
| ff_cold | 116.43 | 0.690 | 0.306 | 0.041 | −0.0350 | 0.0287 |
| ff_hot | 111.18 | 0.643 | 1.096 | 0.182 | −0.0332 | 0.0305 |

| row | limit | worst before | worst after |
|---|---|---|---|
| sfdr_db | 75 dB min | 106.12 dB, ss_hot | 106.21 dB, ss_hot |
| pedestal_uv | 200 uV max | 0.633 uV, ff_hot | 0.690 uV, ff_cold |
| settling_uv | 50 uV max | 2.738 uV, ff_hot | 1.096 uV, ff_hot |
| droop_uv | 50 uV max | 0.615 uV, ff_hot | 0.234 uV, tt_hot |
| offset_mv | ±1 mV | −0.0354 mV, ff_cold | −0.0358 mV, tt_cold |

Every binding row is still met at every corner. The settling and droop figures fell, and the cause was not traced.

### After the compaction

The figures below are from `signoff run signoff/sampler.toml -j 8` on fa8fc0c, the compacted layout, which took 481 s of wall time and 31.8 CPU minutes on eight cores. The offset columns give mean − 3 sigma and mean + 3 sigma of the 40 mismatch samples of each corner.

| corner | sfdr_db | pedestal_uv | settling_uv | droop_uv | offset, mean − 3 sigma, mV | offset, mean + 3 sigma, mV |
|---|---|---|---|---|---|---|
| tt | 109.60 | 0.065 | 0.007 | 0.006 | −0.0285 | 0.0288 |
| tt_cold | 111.73 | 0.084 | 0.016 | 0.027 | −0.0307 | 0.0312 |
| tt_hot | 109.05 | 0.064 | 0.085 | 0.005 | −0.0257 | 0.0258 |
| ss_cold | 109.16 | 0.075 | 0.009 | 0.010 | −0.0303 | 0.0307 |
| ss_hot | 105.98 | 0.082 | 0.020 | 0.026 | −0.0253 | 0.0253 |
| ff_cold | 116.21 | 0.087 | 0.074 | 0.065 | −0.0276 | 0.0283 |
| ff_hot | 110.85 | 0.098 | 0.051 | 0.021 | −0.0285 | 0.0284 |

| row | limit | worst before | worst after |
|---|---|---|---|
| sfdr_db | 75 dB min | 106.21 dB, ss_hot | 105.98 dB, ss_hot |
| pedestal_uv | 200 uV max | 0.690 uV, ff_cold | 0.098 uV, ff_hot |
| settling_uv | 50 uV max | 1.096 uV, ff_hot | 0.085 uV, tt_hot |
| droop_uv | 50 uV max | 0.234 uV, tt_hot | 0.065 uV, ff_cold |
| offset_mv | ±1 mV | −0.0358 mV, tt_cold | 0.0312 mV, tt_cold |
| area_um2 (stretch) | 15000 um² max | 26 124 um², missed | 12 169 um², met |
| stress_ns | 0 ns max | 0.096 ns, ss_cold | 0.095 ns, ss_cold |

Every binding row is met at every corner, and so are the SFDR and area stretch rows. The SFDR moved by 0.2 dB or less at every corner. The pedestal, settling and droop figures fell by a factor of 3 to 13. Figures of this size are the simulator's error rather than the circuit's, because the convergence pair moved them by 0.1 to 1 uV at tt and ss_cold (doc/budget.md), so the fall says nothing of the layout. The offset's mean at tt moved from −2.8 to 0.2 uV, and its cause was not traced. Every figure stays two to three orders of magnitude under its limit.

## Circuit faults

Each fault is a [[fault]] entry of signoff/sampler.toml with a patch in tests/faults/ that says it is a deliberate test bug. The two on design/sizes.tcl are followed by `make cells layout`, so the row judges the extracted netlist of the redrawn cell. Both redrawn layouts are clean in DRC and LVS (`signoff run --only drc,lvs` on a patched copy with the bootswitch and sampler cells), which the faults check itself does not run. A first draw of the narrow input switch shorted its gate to the input, and the first small capacitor left its lower plate open, which caught both faults for the wrong reason. The bootswitch script now keeps the input bar under a narrow switch's gate contact and joins a small capacitor's plate to its riser.

| fault | row | figure per corner (tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot) | verdict |
|---|---|---|---|
| early and late phases swapped | pedestal_uv, 200 uV max | 6.53, 9.19, 4.96, 7.38, 3.32, 5.28, 7.51 uV | not caught |
| bootstrap capacitor a tenth (3.35 um) | sfdr_db, 75 dB min | 24.11, 20.59, 32.49, 22.42, 38.54, 16.49, 27.30 dB | caught at every corner |
| input switch a tenth (0.42 um) | settling_uv, 50 uV max | 4.58, 0.39, 49.72, 31.80, 1248.67, 0.30, 1.21 uV | caught at ss_hot |
| after the stress repair: early and late phases swapped | pedestal_uv, 200 uV max | 5.14, 10.02, 16.24, 12.11, 5.93, 5.60, 58.21 uV | not caught |
| after the stress repair: bootstrap capacitor a tenth (4.93 um) | sfdr_db, 75 dB min | 57.36, 52.33, 59.54, 56.51, 62.99, 47.13, 49.23 dB | caught at every corner |
| after the stress repair: input switch a tenth (0.42 um) | settling_uv, 50 uV max | 3.35, 0.25, 40.63, 23.72, 1060.86, 0.20, 0.45 uV | caught at ss_hot |
| compacted: early and late phases swapped | pedestal_uv, 200 uV max | 14.53, 7.79, 24.49, 10.89, 7.45, 4.46, 51.45 uV | not caught |
| compacted: bootstrap capacitor a tenth (4.93 um) | sfdr_db, 75 dB min | 57.47, 52.47, 59.63, 56.52, 62.99, 47.49, 49.46 dB | caught at every corner |
| compacted: input switch a tenth (0.42 um) | settling_uv, 50 uV max | 4.48, 0.35, 51.18, 29.16, 1229.36, 0.016, 0.83 uV | caught at tt_hot and ss_hot |

The first three lines are from the run on 3a61559, the next three from the run of the stress repair named under Results after extraction, and the last three from the run on fa8fc0c named under After the compaction. Each patched copy of fa8fc0c, built with `make cells layout`, passed `signoff run signoff/sampler.toml --only drc,lvs` before the faults check judged it. The input-width fault now also fails at tt_hot, by 1.2 uV.

The phase swap moves the pedestal from under 1 uV to 3.3 to 9.2 uV, and after the stress repair to 5.1 to 58.2 uV, far under its limit, as review finding DR8 expects. Once the input switch opens before the bottom-plate switch, its channel charge reaches the island, but the bootstrapped gate drive keeps that charge nearly linear in the input, so it leaves the fitted line almost unchanged. The fault keeps its entry and the design is left as it is. It stands as sampler:faults:phase_swap in signoff/pending with these figures, so the release stays held. The input-width fault is caught only at ss_hot, as the planning runs put it, and came within 0.3 uV of the limit at tt_hot (40.6 uV after the repair). By the sizer's charge-sharing rule with the extracted node (23.8 fF at ff_hot), a tenth of the bootstrap capacitor keeps about 0.47 of VDD across the gate, so the switch nearly opens at the top of the range, and the SFDR falls to 16 to 39 dB. The gate drive itself was not printed in that run.

## Device stress

The stress bench (benches/stress/stress.tcl, a command bench of signoff/sampler.toml) runs the extracted sampler for one period of start-up and two judged periods with the input at 0.5 and at 1.3 V on inp (inn its mirror about 0.9 V), each with the DAC code in both states, at ss_cold, ff_cold and ff_hot. It names every extracted MOS device after its schematic device by model, W, L and the nets of its terminals, saves only the nets on device terminals, and benches/post/stress.tcl judges each device against the kit's operating range. The range is the one of the SkyWater SKY130 PDK documentation, Device Details, sections 1.8V NMOS FET and 1.8V PMOS FET (Spice Model Information, Operating Voltages where SPICE models are valid).

| device | V_DS | V_GS | V_BS |
|---|---|---|---|
| nfet_01v8 | 0 to 1.95 V | 0 to 1.95 V | +0.3 to −1.95 V |
| pfet_01v8 | 0 to −1.95 V | 0 to −1.95 V | −0.1 to +1.95 V |

Source and drain swap with the sign of V_DS, so |V_DS|, |V_GS| and |V_GD| are held to 1.95 V, and V_BS is taken from the lower diffusion of an nfet and the upper one of a pfet. Gate to bulk is printed as V_GB and not judged, because an inverted channel shields the oxide. The row stress_ns (0 ns at most) takes the longest time any device spends outside the range in one period. Tests stress-1.1 onwards plant devices just past and just inside each bound in records typed out by tests/cases/stress/make_cases.tcl, rank two devices in both orders, read a pfet's signs, and fail on a garbled, short or missing record and on an extracted device with no schematic partner.

The low-threshold guard nfet (sky130_fd_pr__nfet_01v8_lvt) is judged against the same range, which the same documentation gives in section 1.8V low-VT NMOS FET.

### Before the repair

The worst devices of `signoff sim signoff/sampler.toml stress` at each corner on the layout of 701e924 are given below (V, and ns outside in one period).

| corner | device | V_GS | V_GD | V_DS | V_BS | V_GB | outside, ns |
|---|---|---|---|---|---|---|---|
| ss_cold | XIP/XPC | −1.9724 | −1.8308 | −1.1282 | −0.2678 | −1.9724 | 0.944 |
| ss_cold | XK2N/XP1 | −1.9221 | 1.9333 | −1.9333 | −0.1221 | −1.8000 | 0.265 |
| ss_cold | XK2N/XN2 | 1.9630 | −1.9290 | 1.8221 | 0.0818 | 1.9221 | 0.168 |
| ss_cold | XIP/XG | 1.8308 | 1.8307 | 2.1435 | −1.2498 | 1.8000 | 0.087 |
| ff_cold | XIP/XPC | −1.9579 | −1.8292 | −1.0779 | −0.3079 | −1.9579 | 0.790 |
| ff_hot | XIP/XPC | −1.9124 | −1.8189 | −1.0655 | −0.3161 | −1.9124 | 0.793 |
| ff_hot | XK2N/XN2 | 1.9892 | −1.9415 | 1.8147 | 0.1023 | 1.9269 | 0.204 |

Three faults put the devices outside. Going into hold, top followed the discharging gate down through the pass pfet to 1.49 V, and at the start of p1 it dipped again while the gate drew its charge, because the lower plate floats between the ground nfet's opening and the bottom follower's closing, so that charge moves both plates down. The vdd diffusion of the precharge pfet XPC was then forward biased into its top-tied well. The guard nfet XG conducts only once its source has fallen to about 1 V, with the gate still near 2.95 V, so it carried up to 2.14 V. The phase lines ran 0.5 um apart, s1 beside s1b, and the buffer outputs overshot the rails by up to 0.18 V.

### Repair

The repair keeps the Abo and Gray cell and changes the sizer's shares, one device and the clock wiring, so that the netlist and the layout are typed out again from the sizes.

| change | what it mends |
|---|---|
| precharge pfet 1.05 to 8.40 um | refills top while the gate takes its charge at the start of p1 |
| guard nfet 1.05 um to a 4.20 um low-threshold nfet | conducts with its source higher, so V_DS stays under 1.95 V |
| discharge and ground nfets 1.05/0.15 to 0.42/0.50 um | the guard node and bottom fall slowly at the end of p1 |
| lift pfet 0.42 to 1.05 um | pgate rises soon enough to open the pass pfet at the end of p1 |
| relay nfet XR added, pgate to bottom, gated by the switch gate | pgate follows inputs past the follow nfet's threshold, so the pass pfet stays under 1.95 V |
| clock buffers twice as wide, the driver 4 um | stiffer phase nodes |
| phase lines 2.1 and 1.5 um apart, reordered | no line beside one that switches on the same edge |

The bootstrap capacitor followed the larger node, from 10.92 to 15.91 um with the extracted wiring.

The changes were found on the schematic with the wiring capacitors of the extracted layout of 701e924 added, one ngspice run per case, at ss_cold, ff_cold and ff_hot. That netlist gave 0.943 ns at ss_cold against 0.944 ns on the extracted cell. The low-threshold precharge attempt, and the check of the adopted cell before it was drawn, took the phase lines' coupling capacitors at a third, to stand for the spaced lines. The attempts on the precharge pfet's forward bias, which is what remains, were these (worst V_BS of XPC and the worst time outside at ss_cold, ff_cold and ff_hot, over the variants of each attempt):

| attempt | XPC V_BS | outside, ns | kept |
|---|---|---|---|
| shares only: precharge 4.2 or 8.4 um, weak long discharge and ground nfets, wider guard | −0.16 to −0.21 V | 0.11 to 0.32, 0.10 to 0.27, 0.09 to 0.25 | yes, at 8.4 um |
| ground nfet gated from pgate, so bottom stays grounded until pgate falls | −0.21 V | 0.27 to 0.45, 0.22 to 0.38, 0.24 to 0.39 | no |
| nfet precharge driven by a clock doubler (two nfets, two 4 um MIMs) | none, but the tie pfet at −0.10 to −0.21 V and V_GS −2.07 V | 0.27 to 1.67, 0.67 to 1.57, 0.39 to 1.01 | no |
| an nfet on clk from bottom to in, to anchor bottom at the start of p1 | −0.20 to −0.41 V, and V_GS up to −2.19 V as top overshoots | 0.19 to 1.48, 0.17 to 1.15, 0.09 to 1.19 | no |
| low-threshold precharge pfet (8.4/0.35 um, the kit's least length) | clean at ss_cold and ff_cold, −0.20 V at ff_hot | 0.03, 0.03, 0.32 (the 0.03 a clock buffer) | no |
| guard nfet gated from top with a second nfet under it | — | 94 ns, the guard node sits at 2.25 V over the substrate | no |

### After the repair

`signoff run signoff/sampler.toml` on the working tree of the stress repair, before its commit, gave these worst devices.

| corner | device | V_GS | V_GD | V_DS | V_BS | V_GB | outside, ns |
|---|---|---|---|---|---|---|---|
| ss_cold | XIN/XPC | −1.8619 | −1.8224 | −1.1805 | −0.1319 | −1.8619 | 0.096 |
| ff_cold | XIP/XPC | −1.8581 | −1.8201 | −1.1439 | −0.1002 | −1.8581 | 0.001 |
| ff_hot | XK1/XN2 | 1.8954 | 1.8843 | 1.8342 | 0.0458 | 1.8843 | 0 |

Only the precharge pfet leaves the range. At the start of p1 at ss_cold, top dips to about 1.67 V for 0.10 ns while the gate draws its charge and bottom still floats, and the pfet's vdd diffusion is forward biased by 0.13 V against the kit's 0.1 V. A 0.13 V forward bias is far under a junction's turn-on, but it is outside the documented range, so the row stress_ns stays unmet and stands in signoff/pending with borsamp:miss:stress. The guard nfet's V_DS fell from 2.14 to under 1.95 V, and no clock-buffer device is outside. The input switch and bottom follower still see up to 2.9 V from gate to bulk, which is not judged.

## Monte Carlo

The offset row takes 40 mismatch samples at each corner in every sign-off run. `make mc-long` runs the same offset bench on the extracted cell with 500 samples at each of the seven corners (`signoff sim signoff/sampler.toml offset --samples 500 --seed 1`, seeds 10001 to 10500, where the sign-off uses 1 to 40) and types out doc/montecarlo.md with benches/post/montecarlo.tcl. It needs the sampler's sign-off run (`make signoff`), whose 40 samples at tt it sets beside its own. The figures below are from `make mc-long` started on 1218344, whose layout, netlist and sizes are those of fa8fc0c. The run ended at 2026-12-25 17:17 UTC, after 579 s of wall time and 74.9 CPU minutes on eight cores. doc/montecarlo.md names the tree 290a7f6-dirty, which the generator read at the end of the run. The commit between them changed only the targets' handling of a missed row and the generators' writing of their pages, and the uncommitted edits were the datasheet generator, its tests and the README, none of which the run reads.

| corner | samples | mean, mV | sigma, mV | \|mean\| + 3 sigma, mV | largest sample, mV |
|---|---|---|---|---|---|
| tt | 500 | 0.00154 | 0.00813 | 0.02594 | −0.03147 |
| tt_cold | 500 | 0.00177 | 0.00878 | 0.02812 | −0.03381 |
| tt_hot | 500 | 0.00129 | 0.00731 | 0.02322 | −0.02843 |
| ss_cold | 500 | 0.00169 | 0.00866 | 0.02768 | −0.03344 |
| ss_hot | 500 | 0.00122 | 0.00716 | 0.02270 | −0.02781 |
| ff_cold | 500 | 0.00170 | 0.00790 | 0.02540 | −0.03034 |
| ff_hot | 500 | 0.00129 | 0.00806 | 0.02547 | −0.03141 |

The worst |mean| + 3 sigma is 0.0281 mV at tt_cold, against the 1 mV limit, and no corner is past it. signoff's own summary of the same run gave 0.02812 mV at tt_cold. The largest of the 3500 samples is −0.0338 mV.

At tt the sign-off run of fa8fc0c gives a sigma of 0.00955 mV from its 40 samples, and the long run 0.00813 mV from 500, a ratio of 1.175. The bound that 40 samples allow follows from the chi-square distribution. For samples of a normal distribution, 39 s²/σ² has 39 degrees of freedom, so s/σ lies between sqrt(χ²(0.025, 39)/39) = 0.779 and sqrt(χ²(0.975, 39)/39) = 1.221 with 95 % probability. The script inverts tcllib's chi-square distribution by bisection, and test montecarlo-1.4 holds it against the standard tables (23.654 and 58.120). Taking the 500-sample sigma as the true one (its own spread is about ±6 % at 95 %), the ratio lies inside the band, so no difference is listed. The long run's means, 1.2 to 1.8 uV, lie 3.8 to 4.5 standard errors (sigma/sqrt(500), 0.32 to 0.39 uV) from zero, so the cell has a systematic offset of about 1.5 uV. The 40 samples at tt, whose mean of 0.2 uV has a standard error of 1.5 uV, could not resolve it.

Tests montecarlo-1.1 to 4.10 check the table on sample folders written by the test: hand figures of three samples, the largest sample by magnitude in both orders, |mean| + 3 sigma of 0.9999 mV met and 1.0001 mV missed, a negative mean past −1 mV, the worst corner in both orders, a ratio just inside and just past each edge of the band, and a missing corner, unequal sample counts, a garbled or repeated figure, a missing post.log, a missing folder, a sign-off run without its bounds and a corner of one sample, each of which must fail. The datasheet's offset section cites doc/montecarlo.md beside the 40 samples.

## Cross corners

The rows hold at tt, ss and ff at −40 and 125 C and 1.8 V. `make crossings` runs the fft, pedestal, settle and stress benches on the extracted cell at the kit's cross corners sf and fs and at ss and ff, each at −40 and 125 C and at 1.71 and 1.89 V (a 5 % supply). signoff/crossings.toml includes signoff/sampler.toml, so the four rows keep their limits from signoff/sampler.limits.toml and, for stress, signoff/sampler.toml, and it adds the 16 corners, with ss and ff at high and low resistors and capacitors as in the sampler's own corners and sf and fs at nominal ones. The target runs `signoff sim` with these corners in place of each row's, so no locked file changes. views/crossings.tcl types doc/crossings.md out from the run and names it.

The run on 1218344 took 221 s of wall time and 28.3 CPU minutes on eight cores. The worst figures over the 16 corners are these.

| row | limit | worst | corner |
|---|---|---|---|
| sfdr_db | 75 dB min | 105.19 dB | ss_hot_high |
| pedestal_uv | 200 uV max | 0.163 uV | ff_hot_high |
| settling_uv | 50 uV max | 1.777 uV | ff_hot_high |
| stress_ns | 0 ns max | 0.128 ns | ss_cold_low |

The SFDR, pedestal and settling rows are met at every cross corner. The stress row is missed at 12 of the 16 corners, and each stands in signoff/pending as borsamp:miss:crossing-CORNER with its figure and device. At 1.71 V and −40 C the precharge pfet is forward biased as at ss_cold (0.062 to 0.128 ns, V_BS to −0.149 V). At 1.89 V the bootstrapped nodes rise with the supply, and the pass, tie, follow and relay devices of the bootstrap cell see up to 1.98 V (0.009 to 0.126 ns, worst XIP/XF at ss_cold_high), except at fs_cold_high, where the precharge pfet's forward bias is again the worst (0.047 ns). Only the four corners at 125 C and 1.71 V keep every device inside the range. The stress figure at 1.89 V is 0.126 ns at ss_cold_high.

Tests crossings-1.1 to 5.1 check the table on values written by the test: each limit met exactly and missed just past it, the worst of a row in both orders for a lower and an upper bound, the limits read from the sampler's files, and a missing run, a corner or row left out, a garbled value, a short line, a run on the schematic, a missing header and a repeated figure, each of which must fail.

## Views

| view | file | generator | check |
|---|---|---|---|
| xschem symbol | views/sampler.sym | views/symbol.tcl, from the ports of `.subckt sampler` in cells/sampler.spice | tests/views/symbol.test, and signoff's rebuilt check against build/views/sampler.sym |
| LEF abstract | views/sampler.lef | layout/lef.tcl, Magic's `lef write -hide` on build/gds/sampler.gds | signoff's lef check, its rebuilt check against build/lef/sampler.lef, and tests/views/lef.test |
| Verilog-A model | views/sampler.va | views/model.tcl, from a whole sign-off run of the extracted cell and design/sizes.tcl | tests/views/model.test |
| datasheet | doc/datasheet.md and its pictures in doc/pictures | views/datasheet.tcl, from a whole sign-off run of the extracted cell, design/sizes.tcl, the netlist's ports and the LEF | tests/views/datasheet.test, and `make datasheet-check` in `make check` |

`make views` renews both committed files after a netlist or layout change, and `make signoff` builds the fresh copies that the rebuilt check compares with them. A committed view that no longer matches the cell therefore fails the sign-off.

The symbol has the inputs, references and vcms on the left, sump and sumn on the right, the five phases along the bottom and vdd and vss on top. Each pin is numbered in the .subckt's order, so xschem writes an instance as `x1 inp inn … vdd vss sampler`. xschem treats the symbol as a primitive and writes no .subckt for it, so a schematic that places it must include cells/sampler.spice. The tests netlist the hand-written fixture tests/cases/views/sampler_top.sch with xschem in batch and require the instance's nets in port order, and a copy of the symbol with the pins of inp and inn exchanged must be reported. They need xschem on PATH, which .ci/run checks.

The LEF has one PIN for each port on the metal of its label, and one obstruction per layer over the rest of the 149.87 × 81.20 um cell. layout/lef.tcl sets the directions: the inputs, references, vcms and phases are inputs, sump and sumn inout, vdd power and vss ground. Signoff's lef check does not read directions, so a wrong one is caught by the rebuilt check and by test lef-1.1, which holds the pins and directions against `.subckt sampler`. Planted copies with a pin moved, a pin left out, two pins exchanged and a smaller size each failed the lef and rebuilt checks, and one with inp as an output failed the rebuilt check alone (runs of a private configuration on the working tree, not kept).

The Verilog-A model is for loop studies of the modulator. `tclsh views/model.tcl [RUN [OUT]]` types it out from the run folder of `signoff run signoff/sampler.toml` (build/signoff/sampler) and design/sizes.tcl, and refuses a run judged on the schematic, a partial run, a run with a row or corner missing, and one whose recorded inputs (the GDS and cells/sampler.spice among them) have changed since. `make views` does not renew it: after a netlist or layout change, a whole sign-off run and the generator do. Every switch is a conductance that follows its phase through a tanh step 50 mV wide about vdd/2, and 1 pS when open. The input switches' on-resistance is 219.05 + 27.32 x − 4.39 x² ohm, x the input less 0.9 V, fitted within 0.013 ohm to the extracted bootstrapped switch at tt. The generator measures it on the run's netlist with ±50 uA into the plate in the fourth and fifth p1, and it rises from 207.4 ohm at 0.5 V to 229.3 ohm at 1.3 V. The bottom-plate, summing and reference switches take the sizer's on-resistances at their worst corners. Side p's Cs is 2057.60 fF and side n's 2057.53 fF, the four MIM units at tt and what Magic counts between island and plate, both read from the extracted netlist. The rest of the wiring on the plates, islands and summing nodes is taken to vss. The offset row's mean at tt, 0.16 uV (halfway between mean − 3 sigma and mean + 3 sigma), is a differential source in series with the inputs. The model leaves out the switches' channel charge and clock feedthrough, noise, the bootstrap's drive and its sag (the gate drive at tt is folded into the fitted resistance), leakage, the clock buffers' delay, junction capacitance and every corner but tt.

Test model-2.1 runs the fft bench at tt with the model in place of the extracted cell. The model needs reltol 1e-7, because at the bench's 1e-4 its own integration error reads as a third harmonic near −80 dBc. The extracted cell's third harmonic moved by 0.03 dB and 0.7° from 1e-4 to 1e-5.

| figure | extracted cell | model | bound |
|---|---|---|---|
| gain at 1.035 MHz (256 points, bin 53) | 1.04448 | 1.04595 | 0.5 % |
| HD3 at 1.035 MHz | −109.60 dBc, 91.2° | −112.07 dBc, 88.3° | 5 dB, 20° |
| gain at 9.77 kHz (512 points, bin 1) | 1.04452 | 1.04602 | 0.5 % |
| HD3 at 9.77 kHz | −152.84 dBc, 111.5° | −149.09 dBc, 141.2° | model under −130 dBc |

The figures are from `tclsh tests/views/model.test` on the compacted layout of fa8fc0c and the model typed out from its sign-off run. Before the compaction the extracted cell gave 1.04514 and −109.79 dBc at 90.7° at 1.035 MHz, and the model 1.04594 and −112.62 dBc at 88.1°.

The 1.035 MHz run is the sign-off's fft bench. Cs/Cf is 2057.60/1967 = 1.0461, which the model meets within 0.02 % and the extracted cell 0.15 % under it (0.08 % before the compaction). In the band, scaling from 1 MHz puts the third harmonic near −153 dBc, so both figures there are the simulators' error and only the ceiling is held. The modulator's own tone, bin 7 of 4096 at 8.55 kHz, gave a gain of 1.04518 and −149.04 dBc at 28.7° on the extracted cell and 1.04601 and −142.58 dBc at 87.4° on the model, but took the extracted cell 27.9 minutes on one core, so the test takes the 512-point record (2.7 minutes). Copies of the model with Cs twice too large, with a constant input conductance and with p1 exchanged with p2e break, in turn, the gain at both tones, the magnitude and phase of the 1 MHz harmonic, and every bound (tests model-3.1 to 3.3). In one run of the test file before the compaction, on one core of a shared machine, the extracted cell took 80.0 s for the 256-point record at reltol 1e-4 and the model 7.2 s at 1e-7, so the model runs 11 times faster at the comparison's settings. On fa8fc0c they took 84.3 s and 4.8 s. At the bench's reltol it took 1.5 s, 54 times faster. The whole file took 5.2 minutes, most of it the two extracted runs. Tests model-1.1 to 1.9 give the generator a whole run and refused ones built in the test's folder, and model-1.10 holds the netlist hash written in the committed model against a fresh `signoff extract`, so a model left behind by a layout change fails. Test model-1.11 types the model out again from the sign-off run that `make check` has just made and requires the committed file unchanged, to the last printed digit. `.ci/run` compiles the model with openvaf before the run.

The datasheet is typed out by `make datasheet` from the run folder of `signoff run signoff/sampler.toml`. views/run.tcl, which the model's generator shares, reads the run and refuses the same runs as for the model, and also a garbled value or a missing file. The generator takes each row's limit from the specification, its figures per corner from spec/values.csv and its status from spec/table.md, and stops if its own worst figure differs from signoff's. It reads the fft record at tt for the spectrum, the 40 offset samples at tt for the histogram (their mean and 3 sigma must give the run's offset figures), the pedestal bench's drive records for the gate drive, the stress records, whose post script must give the run's stress figures, and doc/montecarlo.md for the long Monte Carlo that the offset section cites (tests sheet-12.1 to 12.5). The pictures are SVG from views/plot.tcl and the layout PNG from doc/pictures/layout_png.py. `make check` types the page out again from its own run into build/datasheet and checks/datasheet.tcl holds it against doc/datasheet.md. Every figure must agree within one unit of its last printed digit and every whole number and word exactly, apart from the line that names the run. A mismatch asks for `make datasheet`. The pictures are typed out again but not compared, because the spectrum's floor near −150 dB differs from machine to machine.

## Not built yet

The modulator bench is not built yet. It stands in signoff/pending.
