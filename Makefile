PDK ?= sky130A
JOBS ?= $(shell nproc)
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CORNERS = tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
SUBCELLS = clkbuf bootswitch refswitch islandswitch caparray
CELLS = nsampler $(SUBCELLS) sampler
CONFIGS = nsampler subcells sampler
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all kit cells views lef layout centroid guard-ring coupling mc-long crossings pictures datasheet datasheet-check parasitics signoff constants size example fft-long convergence loop loop-study loop-scatter test test-sizer check clean

all: signoff

kit:
	@test -n "$(PDK_ROOT)" || { echo "kit: PDK_ROOT is not set; point it at the folder that holds $(PDK)" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "kit: no $(PDK) under PDK_ROOT=$(PDK_ROOT) ($(MAGICRC) is missing)" >&2; exit 1; }

# the sampler's netlist and the benches' parameters, typed out from the sizes
cells:
	tclsh cells/netlist.tcl
	tclsh benches/lib/parameters.tcl

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/common.tcl design/sizes.tcl | kit
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { echo "layout: magic wrote no $@ (see build/gds/$*.log)" >&2; exit 1; }

build/gds/sampler.gds: $(SUBCELLS:%=build/gds/%.gds)

# the views: the xschem symbol from the ports of the netlist, and the LEF
# abstract from the layout. make views renews the committed copies; signoff's
# rebuilt check holds them against fresh builds in build/
views: build/views/sampler.sym build/lef/sampler.lef
	cp build/views/sampler.sym views/sampler.sym
	cp build/lef/sampler.lef views/sampler.lef

build/views/sampler.sym: views/symbol.tcl cells/connections.tcl cells/sampler.spice
	tclsh views/symbol.tcl cells/sampler.spice $@

lef: build/lef/sampler.lef

build/lef/sampler.lef: layout/lef.tcl build/gds/sampler.gds | kit
	@mkdir -p build/lef
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/lef/sampler.log 2>&1
	@test -s $@ || { echo "lef: magic wrote no $@ (see build/lef/sampler.log)" >&2; exit 1; }

signoff: layout cells build/views/sampler.sym build/lef/sampler.lef centroid guard-ring
	@for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml -j $(JOBS) | tee build/signoff-$$config.txt; \
	  tail -n 1 build/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' || exit 1; \
	done

# the common-centroid check of the sampling array
centroid: build/gds/caparray.gds
	@test -n "$(PYTHON_EXE)" || { echo "centroid: PYTHON_EXE is not set; it names a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) checks/centroid.py build/gds/caparray.gds caparray > build/centroid.txt; \
	  status=$$?; cat build/centroid.txt; exit $$status

# the guard ring of the whole sampler
guard-ring: build/gds/sampler.gds
	@test -n "$(PYTHON_EXE)" || { echo "guard-ring: PYTHON_EXE is not set; it names a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) checks/guard_ring.py build/gds/sampler.gds sampler > build/guard_ring.txt; \
	  status=$$?; cat build/guard_ring.txt; exit $$status

# the coupling from the phase lines and bootstrap nodes to the islands and
# summing nodes of the extracted sampler, against another extraction (by
# default that of fcd95b9, before the compaction)
BEFORE ?= tests/cases/coupling/sampler.spice

coupling: layout
	signoff extract signoff/sampler.toml sampler
	tclsh checks/coupling.tcl $(BEFORE) build/extracted/sampler.spice build/coupling.md

# pictures of the layouts in doc/pictures, from the built GDS
pictures: layout
	@for cell in $(CELLS); do \
	  $(PYTHON_EXE) doc/pictures/layout_png.py build/gds/$$cell.gds $$cell doc/pictures/$$cell.png 600 || exit 1; \
	done

# the datasheet, typed out from the whole sign-off run in build/signoff/sampler
# (make signoff), with its pictures. the generator refuses a partial, schematic
# or stale run
datasheet: build/gds/sampler.gds
	@test -n "$(PYTHON_EXE)" || { echo "datasheet: PYTHON_EXE is not set; it names a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) doc/pictures/layout_png.py build/gds/sampler.gds sampler doc/pictures/sampler.png 600
	tclsh views/datasheet.tcl build/signoff/sampler doc/datasheet.md doc/pictures

# the datasheet typed out again from the run that make signoff has just made,
# held against the committed page
datasheet-check: build/gds/sampler.gds
	@test -n "$(PYTHON_EXE)" || { echo "datasheet-check: PYTHON_EXE is not set; it names a Python with the klayout module" >&2; exit 1; }
	rm -rf build/datasheet
	mkdir -p build/datasheet/pictures
	$(PYTHON_EXE) doc/pictures/layout_png.py build/gds/sampler.gds sampler build/datasheet/pictures/sampler.png 600
	tclsh views/datasheet.tcl build/signoff/sampler build/datasheet/datasheet.md build/datasheet/pictures
	tclsh checks/datasheet.tcl doc/datasheet.md build/datasheet/datasheet.md

# device constants per corner (generated, committed) and the sizes from them
constants: $(CORNERS:%=constants-%)

constants-%: | kit
	bin/borsamp constants $*

# the sizes take the wiring of the extracted layout once design/parasitics.tcl
# exists; make parasitics renews it from the layout drawn from the sizes
size:
	bin/borsamp size design/spec.tcl design/sizes.tcl $(wildcard design/parasitics.tcl)

parasitics: layout cells
	signoff extract signoff/sampler.toml sampler
	bin/borsamp parasitics build/extracted/sampler.spice design/parasitics.tcl

example:
	bin/borsamp example

# the fft bench at 4096 points on the schematic, every corner; about 25 minutes
# a corner on one core
fft-long:
	signoff sim signoff/sampler.toml fft --schematic --at points=4096 --at bin=821 -j $(JOBS)

# the offset bench with 500 mismatch samples at each corner on the extracted
# cell, seeds 10001 to 10500 apart from the sign-off's 1 to 40, set beside
# the sign-off run in build/signoff/sampler (make signoff); doc/montecarlo.md
MC_SAMPLES = 500
MC_SEED = 1
MC_COMMAND = signoff sim signoff/sampler.toml offset --samples $(MC_SAMPLES) --seed $(MC_SEED)

mc-long: layout
	rm -rf build/signoff/mc_long
	-$(MC_COMMAND) -j $(JOBS) --out build/signoff/mc_long
	tclsh benches/post/montecarlo.tcl build/signoff/mc_long build/signoff/sampler "$(MC_COMMAND)" \
	  "$$(git describe --always --dirty)" doc/montecarlo.md

# the fft, pedestal, settle and stress benches at the corners of
# signoff/crossings.toml on the extracted cell; doc/crossings.md
CROSS_CORNERS = $(shell echo 'lappend auto_path sizer; package require borsamp; puts [join [lmap c [::borsamp::read_corners signoff/crossings.toml] {dict get $$c name}] ,]' | tclsh)
CROSS_COMMAND = signoff sim signoff/crossings.toml fft pedestal settle stress --corner $(CROSS_CORNERS)

# signoff sim exits non-zero when a row is missed there, which the table
# shows, so the table is typed out whatever its status. the folder is emptied
# first, so that a run that did not start leaves nothing for the table to read
crossings: layout
	rm -rf build/signoff/crossings
	-$(CROSS_COMMAND) -j $(JOBS) --out build/signoff/crossings
	tclsh views/crossings.tcl build/signoff/crossings "$(CROSS_COMMAND)" "$$(git describe --always --dirty)" doc/crossings.md

# the convergence pair: each figure at tt and ss_cold with the options of
# signoff/sampler.toml (reltol 1e-4, largest step 2 ns in the decks), then with
# reltol ten times and the largest step four times smaller. each must move by
# less than a tenth of its limit
PAIRS = pedestal:pedestal_uv settle:settling_uv droop:droop_uv
PAIR_CORNERS = tt ss_cold
RUNS = build/convergence

convergence: cells
	rm -rf $(RUNS)
	mkdir -p $(RUNS)/chosen $(RUNS)/tight
	@for pair in $(PAIRS); do \
	  bench=$${pair%%:*}; \
	  for corner in $(PAIR_CORNERS); do \
	    signoff sim signoff/sampler.toml $$bench --schematic --corner $$corner > $(RUNS)/chosen/$$bench-$$corner.txt || exit 1; \
	    cp build/signoff/sampler.sim.$$bench/spec/values.csv $(RUNS)/chosen/$$bench-$$corner.csv; \
	    signoff sim signoff/sampler.toml $$bench --schematic --corner $$corner -D reltol=1e-5 --at max_step=0.5n > $(RUNS)/tight/$$bench-$$corner.txt || exit 1; \
	    cp build/signoff/sampler.sim.$$bench/spec/values.csv $(RUNS)/tight/$$bench-$$corner.csv; \
	  done; \
	done
	tclsh benches/convergence.tcl signoff/sampler.limits.toml $(RUNS) \
	  $$(for pair in $(PAIRS); do for corner in $(PAIR_CORNERS); do printf '%s@%s,' $$pair $$corner; done; done | sed 's/,$$//')

# the ideal loop of the modulator: one record of design/loop.tcl at the fixed
# J and start phase, the study that types design/loop.tcl out (the three
# attempts, the scatter and what the loop asks of the circuit, about 13
# minutes on one core), and the scatter of any loop file over 16 start phases
# and 8 noise seeds
LOOP ?= design/loop.tcl

loop:
	tclsh loop/study.tcl run $(LOOP)

loop-study:
	tclsh loop/study.tcl study design/loop.tcl

loop-scatter:
	tclsh loop/study.tcl scatter $(LOOP)

test:
	tclsh tests/all.tcl

test-sizer:
	tclsh tests/all.tcl tests/sizer

check: signoff datasheet-check test

clean:
	rm -rf build spec
