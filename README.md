# Borsamp

Borsamp sizes the input sampling network of switched-capacitor delta-sigma modulators and proves the result on SKY130. A Tcl sizer turns a specification (resolution, oversampling ratio, sample rate, swing) into the sampling capacitor and the switch sizes, using device constants fitted per corner from ngspice. The netlists and Magic layouts built from those sizes are judged by `signoff` against the specification tables in signoff/. The first product is the differential bottom-plate sampler with bootstrapped input switches of a second-order 1-bit modulator at 1.8 V, 5 MHz and OSR 64. The plain NMOS sampler, nsampler, is the cell on which the sizer's predictions are proved. A designer who takes the sampler for a chip should read its datasheet, doc/datasheet.md, first.

## Commands

On a fresh machine, these two commands do all set-up:

| command | what it does |
|---|---|
| `make` | types out the sampler netlist, builds every layout and runs `signoff run` on each configuration |
| `make check` | the same sign-off runs, then the unit tests (last line 'N passed, N failed') |

Other targets are `make layout` (build/gds/CELL.gds), `make centroid` (the common-centroid check of the sampling array), `make guard-ring` (the guard-ring check of the sampler), `make coupling` (the coupling from the phase lines and bootstrap nodes to the islands and summing nodes of the extracted sampler, against the extraction before the compaction or `BEFORE=FILE`), `make parasitics` (design/parasitics.tcl, the extracted wiring that `make size` takes), `make pictures` (doc/pictures/CELL.png from the GDS), `make constants` (design/constants/CORNER.tcl from ngspice), `make size` (design/sizes.tcl from design/spec.tcl), `make cells` (cells/sampler.spice and benches/lib/sizes.sp from design/sizes.tcl), `make example` (doc/worked_example.md), `make fft-long` (the sampler's fft bench at 4096 points on the schematic), `make convergence` (the pedestal, settle and droop benches at tt and ss_cold with the chosen and with tighter simulator options), `make mc-long` (the offset bench on the extracted cell with 500 mismatch samples at each corner, after `make signoff`; doc/montecarlo.md, about 75 CPU minutes), `make crossings` (the fft, pedestal, settle and stress benches on the extracted cell at the cross corners and supplies of signoff/crossings.toml; doc/crossings.md, about 28 CPU minutes), `make views` (the committed symbol and LEF typed out again), `make datasheet` (doc/datasheet.md and its pictures typed out from the sign-off run in build/signoff/sampler), `make datasheet-check` (the datasheet typed out again into build/datasheet and held against the committed page; part of `make check`), `make loop` (the SNDR of the ideal modulator loop in design/loop.tcl), `make loop-study` (the loop study that types design/loop.tcl out, about 13 minutes), `make loop-scatter LOOP=FILE` (a loop's SNDR over 16 start phases and 8 noise seeds), `make test` (unit tests; the model's tests need the sampler's sign-off run, which `make check` makes first), `make test-sizer` (the sizer's tests) and `make clean`. The sizer is described in doc/sizer.md, the sampler and its sub-cell layouts in doc/sampler.md and the modulator's loop study in doc/modulator.md; `bin/borsamp size SPEC` sizes another specification. `JOBS=N` sets the number of parallel signoff jobs, by default the core count.

## Tools

| tool | use |
|---|---|
| `signoff` | sign-off: DRC (KLayout and Magic), LVS, extraction and the specification benches |
| Magic | layout, with the kit's device generators and magicrc |
| netgen, KLayout | called by `signoff` |
| Python with the klayout module, named by `PYTHON_EXE` | the centroid and guard-ring checks and the layout pictures |
| ngspice | device constants and benches |
| tclsh 8.6 with tcllib and tcltest | sizer, post scripts and tests |
| GNU make, patch | build and fault patches |
| xschem | netlists the sampler's symbol in its tests |
| openvaf | compiles the sampler's Verilog-A model for ngspice |

The SKY130 kit (sky130A) must lie under `PDK_ROOT`. CI installs the Debian packages that are missing and stops with a message when one of the other tools is not on the path.

## Sign-off

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that stand in signoff/pending, the one list of unmet figures and of every row, cell and fault not built yet, each with its reason or best measured figure. No release is cut while that list holds a row.

## Layout of the repository

| path | holds |
|---|---|
| bin/ | borsamp, the sizer's front end |
| sizer/ | the sizer, a Tcl package |
| design/ | the specification, the generated constants per corner, the generated sizes and the generated loop |
| cells/ | SPICE netlists of the cells, the sampler's generator and its plate connectivity check |
| benches/ | bench decks, lib/ (clocks, integrator readout, parameters) and post/ (post scripts, among them the modulator's SNDR and the long Monte Carlo's table) |
| loop/ | the ideal model of the modulator loop and the loop study |
| layout/ | Magic Tcl layout scripts and the LEF writer |
| views/ | the sampler's symbol, LEF abstract and Verilog-A model, the generators of the symbol, the model, the datasheet and the cross-corner table, and the SVG plotter |
| checks/ | the project's own layout checks, the coupling table and the datasheet's staleness comparison |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | tcltest files, cases/, fixtures/, faults/ |
| doc/ | the sampler's datasheet, design review table, sizer, sampler, budget, and pictures/ of the layouts with their generator and the datasheet's charts |
| .ci/run | CI |
