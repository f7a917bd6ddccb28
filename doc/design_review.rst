Design review
=============

The findings of the design review of the Borsamp plan are kept here with the
test or run that covers each. A finding whose test is not built yet names the
part of the work that builds it, and its row stays in signoff/pending until
then. Part numbers follow the order of work in the Borsamp architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The ideal Boser-Wooley loop at -6 dBFS, scored with a Hann window and
       noise bins 3 to 32, reaches 69 to 70 dB on long records and 67 to 74
       dB on single 4096-point records, against the 74 dB binding row.
     - high
     - The SNDR budget is taken from the simulated loop. Three loop attempts
       are recorded, and the row stays printed as unmet with the best figure
       if they show it out of reach. The SNDR script is checked against a
       synthetic sine with known white noise.
     - The loop study in doc/modulator.md: three attempts give 70.16, 73.67
       and 73.94 dB (power mean of eight 65536-point records), so the ideal
       loop lies under the row, which stays in signoff/pending. Tests
       sndr-1.1 onwards check the SNDR script on synthetic records, loop-3.2
       and loop-3.4 the linear model against the hand sum, and loop-5.x run
       the three attempts' 4096-point records in CI. The modulator bench at
       tt, ss_hot and ff_hot is not built yet.
   * - DR2
     - An nfet with its source at 0.9 V and its gate at 1.8 V is at threshold
       at tt and ss at -40 C, so a bottom-plate switch at that level leaves
       about 75 mV of settling error.
     - high
     - The summing side gets its own common mode, vcms, chosen by the sizer
       to keep 0.3 V of overdrive at every corner. Every series switch is
       sized at its real terminal voltages, and a size under the floor is
       refused.
     - Sizer test switch-4.1 (vcms at 0.9 V at ss_cold is refused) and
       switch-4.2 (vcms 0.70 V is chosen and 0.71 V is refused). The settle
       bench at ss_cold on the schematic gives 0.85 uV with the track window
       and 1.23 uV with the transfer window ten times longer, against 50 uV
       (.ci/run on 5fee528).
   * - DR3
     - The 10/0.18 um plain sampler with its gate at 1.8 V does not conduct
       above about 0.8 V at ss -40 C, so the predict rows fail by orders of
       magnitude over the full input range.
     - high
     - The nsampler has its own input range, up to the level where the
       overdrive is still 0.3 V at the worst corner. Prediction outside it is
       refused.
     - `bin/borsamp predict` prints the range, 0 to 0.699 V (set at
       ss_cold). Sizer tests predict-2.4 and command-4.3 refuse 1.3 V. The
       predict bench holds the three rows at all seven corners inside the
       range (worst 8.6, 13.6 and 13.5 %; Sizer, Proof on the plain sampler).
   * - DR4
     - Each integrator output carries the DAC term of 0.8 V, which swamps a
       straight-line pedestal fit and puts twice the fundamental into bin 0
       or bin N/2 of the FFT.
     - high
     - The fft bench holds the DAC code fixed and leaves bin 0 out. The
       pedestal fit includes the DAC decision as a regressor, with an even
       number of cycles per level.
     - Tests fft-1.1 to fft-1.3 of the fft post script, on synthetic
       records that carry a DC term of twice the fundamental, a term at N/2
       and harmonics of known size. The fft bench holds the DAC code fixed
       and leaves bin 0 out (schematic at all seven corners). Tests
       pedestal-1.1 to 1.3 check the pedestal fit on records that carry the
       DAC term, a DC term and a bow of known size, and the pedestal bench
       at tt reads the DAC term as 0.80001 V (.ci/run on 5fee528).
   * - DR5
     - Reference switches drawn on the summing-side plate drive the virtual
       ground and leave the input-side plate floating in transfer, yet
       netlist and layout would still agree in LVS.
     - medium
     - The connections are given by node. The met3 plate carries the input
       switch and both reference gates, the capm plate the vcms and summing
       switches.
     - Tests connections-1.1 and 1.2 hold the generated netlist to the
       rule, and connections-2.1 to 2.10 fail netlists with the plates
       swapped, the reference switches on the islands and other breaks
       (cells/connections.tcl, cases in tests/cases/sampler/). In the
       settle bench at tt every output is (Vin − d · 0.8 V) · Cs/Cf within
       1e-4, and the pedestal fit reads the DAC step as 0.80001 V
       (.ci/run on 5fee528).
   * - DR6
     - The CI budget counted 91 CPU minutes, but model loading in 280 offset
       runs, fault runs at every corner and a two-sampler modulator make 117
       to 137 minutes.
     - high
     - The second integrator is behavioural, the offset deck is as short as
       one averaged code pair, and each bench's measured cost goes into
       doc/budget.md before it joins CI.
     - doc/budget.md, from part 1 on. The offset deck is three cycles (one
       start-up cycle and one code pair), and its 280 runs cost 6 CPU
       minutes. Each bench's runs, start-up and per-cycle cost, and `.ci/run`
       on 5fee528 at 17.7 CPU minutes, are recorded there.
   * - DR7
     - A repeated ngspice run always agrees with itself, so the old accuracy
       rule could not fail. The default reltol left a transfer output 26 uV
       from its converged value.
     - medium
     - Simulator options are chosen by a convergence pair (reltol ten times
       smaller, maximum step four times smaller), and each figure must move
       by less than a tenth of its limit.
     - `make convergence` (benches/convergence.tcl, tests convergence-1.1 to
       4.6) and its record in doc/budget.md. The largest move was 0.99 uV
       (pedestal at tt) against bounds of 20 and 5 uV.
   * - DR8
     - The phase-swap fault moves the differential pedestal by 7 to 20 uV
       against a 200 uV limit, and a fault that fails nothing fails
       signoff's faults check on every run.
     - medium
     - The fault keeps its entry, target row and design, and is listed as
       sampler:faults:phase_swap with its figure and analysis. The bootstrap
       capacitor is sized at its charge-sharing rule.
     - The fault entries phase_swap, boot_capacitor and input_width of
       signoff/sampler.toml, run by `signoff run signoff/sampler.toml` on the
       extracted sampler. The phase swap moved the pedestal to 3.3 to 9.2 uV
       over the seven corners against 200 uV, so it is not caught and stands
       as sampler:faults:phase_swap. The bootstrap capacitor is 10.92 um, at
       its charge-sharing rule with the extracted boot node, and a tenth of
       it fails SFDR at every corner (16.5 to 38.5 dB). The figures are in
       doc/sampler.md, Circuit faults.
   * - DR9
     - Cs sized at the nominal MIM density is 11 % small at the
       low-capacitance corner, and a noise source at the input in both
       phases gives 2kT/Cs, 3 dB optimistic.
     - medium
     - Cs is sized at the low-capacitance corner. The phase-two noise source
       sits in the reference path.
     - Sizer tests capacitor-2.1 and capacitor-2.2 (the low density sets
       the unit side in either order). The ideal loop with 4kT/Cs at 125 C
       and the low-capacitance Cs reads 73.61 dB against 73.94 dB without
       noise (doc/modulator.md). The modulator's noise-only run is not
       built yet.
   * - DR10
     - Three 4160-cycle modulator runs at the measured 0.36 s a cycle of the
       schematic sampler cost about 75 CPU minutes before the OTA macro, the
       second integrator and extraction, and the whole CI about 135.
     - high
     - The budget holds measured costs. The modulator work measures the
       extracted loop's cycle first, brings it down without touching the
       row, starts those runs first and records the two-core wall time.
     - Not built yet. The modulator bench is not built, and doc/budget.md
       holds the loop study's costs only.
   * - DR11
     - A single 4096-point record decides a 74 dB verdict inside its own
       scatter of about 5 dB over start phases.
     - high
     - The study and the bench record the power mean and spread over 16
       start phases and 8 noise seeds beside the judged record.
     - The scatter table of doc/modulator.md (`make loop-scatter`): 128
       records of the chosen loop give a power mean of 73.95 dB, from 70.02
       to 80.20 dB, against 73.85 dB for the judged record. The modulator
       row in signoff/pending carries these figures.
   * - DR12
     - The bootstrap cell puts more than the kit's 1.95 V across devices at
       the edges of p1, which a reliability review would refuse, and a naive
       gate-to-bulk check flags the input switch for all of p1.
     - high
     - A stress bench measures V_GS, V_GD, V_DS and V_BS of every device
       against the kit's documented range and reports gate to bulk apart;
       the bootstrap cell is changed where a device leaves the range.
     - The stress bench (benches/stress/stress.tcl, benches/post/stress.tcl)
       and its row stress_ns at ss_cold, ff_cold and ff_hot on the extracted
       sampler, with tests stress-1.1 onwards. The repaired cell (new
       shares, a relay nfet, a low-threshold guard nfet, stronger clock
       buffers and spaced phase lines) brought the worst time outside from
       0.944 to 0.096 ns at ss_cold, 0.790 to 0.001 ns at ff_cold and 0.793
       to 0 ns at ff_hot. The precharge pfet is still forward biased by 0.13 V
       at the start of p1 at ss_cold, after six recorded attempts, so the row
       stands in signoff/pending with borsamp:miss:stress (doc/sampler.md,
       Device stress).
   * - DR13
     - A committed view, the datasheet or the model's parameters can keep
       the figures of an older cell while CI stays green.
     - medium
     - Every view is typed out by a committed generator, and CI builds it
       again and compares it with the committed file.
     - Signoff's rebuilt check on views/sampler.sym and views/sampler.lef
       against fresh builds in build/, with tests/views/symbol.test and
       tests/views/lef.test. The model's generator refuses a schematic,
       partial or stale run (tests model-1.2 to 1.9), model-1.10 holds the
       netlist hash in the committed model against a fresh extraction, and
       model-1.11 types the parameters out again from the run of
       `make check` and requires the committed file unchanged. The
       datasheet's generator (views/datasheet.tcl, through views/run.tcl,
       which the model's generator shares) refuses the same runs, and also a
       run missing a row, a garbled value or a missing file
       (tests/views/datasheet.test). `make check` types the datasheet out
       again from its own run into build/datasheet and
       checks/datasheet.tcl fails when a figure differs from the committed
       doc/datasheet.md by more than one unit of its last printed digit
       (tests/checks/datasheet.test); the line that names the run is left
       out. The pictures are typed out again but not compared.
   * - DR14
     - Two of the model's defect tests could not fail: a reversed cubic
       term passes a magnitude-only comparison, and exchanging p1 and p1e
       changes nothing in a model without channel charge.
     - medium
     - The model's distortion comes from an input-dependent input-switch
       conductance fitted to the extracted on-resistance, the comparison
       covers the third harmonic's magnitude and phase, and the phase
       defect is p1 exchanged with p2e.
     - Tests model-2.1 (gain within 0.5 %, third harmonic within 5 dB and
       20 degrees at 1.035 MHz, under −130 dBc at 9.77 kHz) and model-3.1 to
       3.3 (Cs twice too large, a constant input conductance, p1 exchanged
       with p2e), each failing the comparison. In the band both simulations
       sit at their numerical floor, so only a ceiling is held there.
   * - DR15
     - The datasheet named no input source, and the sizer's Result table
       gave a 10.92 um bootstrap capacitor against the drawn 15.90 um.
     - low
     - An input source row, and the table typed again from `make size`.
     - Sampler datasheet, Operating conditions. Sizer, Result.

Bootstrap capacitor
-------------------

The sizer takes the least bootstrap capacitor that keeps 90 % of VDD across
the input switch's gate and source at every corner. The node it shares charge
with is now the drawn bootstrap cell's gates and junctions and 5 fF of wiring,
in place of the earlier estimate of three junctions of the input switch's
width. With the 4.20/0.15 um input switch the capacitor is a 10.14 um square
MIM of 185.0 fF at ff_hot, which gives 90.0 % of VDD there (`make size`). At
ff_hot the node moved from 19.46 to 20.54 fF: 7.03 fF of other gates and 1.42
fF of junctions replace the 7.36 fF of the three junctions. A capacitor ten
times smaller keeps 47 % in the hand case of sizer test clock-3.3.

An ngspice run of the generated sampler at ff_hot (test bootstrap-1.1) gives
1.621 to 1.647 V between gate and input during p1 at inputs from 0.5 to
1.3 V, against 0.9001 of 1.8 V, or 1.620 V, from the sizer. The schematic has
no wiring, so it sits a little above the sizer's figure.

With the capacitor cut to a tenth (3.10 um square, 21.1 fF at tt), the fft
bench on the schematic gave 69.9 dB at tt, 71.8 dB at ss_cold, 75.8 dB at
ss_hot and 55.6 dB at ff_hot (`signoff sim signoff/sampler.toml fft
--schematic` on a copy of f43fe48 with the side changed). The planning run
gave 30 to 35 dB. Here the gate drive fell to 0.99 to 1.08 V at tt and 0.83
to 1.19 V at ff_hot over inputs from 0.5 to 1.3 V, which keeps the input
switch conducting over the whole range, so the distortion comes from the
input-dependent on-resistance while tracking. The 75 dB row still fails at
three of the four corners, so the boot-capacitor fault is expected to be
caught. On the extracted sampler, with the capacitor at 10.92 um for the
extracted boot node and the fault at a tenth of it (3.35 um), the row failed
at every corner, at 16.5 to 38.5 dB (the boot_capacitor fault of
`signoff run signoff/sampler.toml`). After the stress repair (DR12) the
capacitor is 15.91 um and the fault 4.93 um, and the row fails at every
corner at 47.1 to 63.0 dB. On the schematic at ff_hot the repaired cell's
drive runs from 1.645 V at 1.3 V to 1.696 V at 0.5 V, against the sizer's
1.620 V, so test bootstrap-1.1 (within 3 %) fails at 0.5, 0.7 and 0.9 V.
The schematic has none of the 17.08 fF of extracted wiring that the sizer
counts, and the precharge pfet is on during the first part of p1 and
refills top, more so at low inputs. The test stays in as a listed miss.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 7.1
     - With J and the start phase left free, J = 31 puts the signal bins at
       30 to 32, where noise rising as f^4 has 38 % of the power of bins 3 to
       32 (2.1 dB), and every harmonic falls out of band. From J = 11 the
       third harmonic is already lost.
     - high
     - The modulator bench scores at J = 7, so harmonics two to four lie in
       band, from a start phase at which the ideal loop's SNDR is no higher
       than its long-record figure.
     - The loop study fixes J = 7 and the start phase 2π·5/16, whose
       record (73.85 dB) is the highest of the chosen loop's 16 that is not
       above its 65536-point figure (73.97 dB). Both are in design/loop.tcl.
       The bench is not built yet. The 38 % share is a hand sum of k^4 over
       the bins.
