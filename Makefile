SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_SETUP := append XSCHEM_LIBRARY_PATH :$(CURDIR); set undo_type memory

CELL_LISTS := $(wildcard cells/*.txt)
PNP_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' cells/pnp_array.txt)
ALL_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' $(CELL_LISTS))
LAYOUT_SOURCES := $(wildcard pastrel/*.tcl) layout/build.tcl $(CELL_LISTS)

TSENSE_BENCHES := op temp supply settle noise psrr adc va recovery off ready
TSENSE_SYMBOL := schematic/tsense.sch schematic/tsense.sym

CONFIGURATIONS := pnp_array res_array cap_array mirror tsense

# A failed Magic or writer run must not leave an older layout behind.
.DELETE_ON_ERROR:

.PHONY: all layout schematic signoff check release test geometry resistor-lengths resistor-wiring hand-check tolerance sizing calibrate resistor-tc cap-weights picture views liberty place-macro datasheet cace-op runner-op mc400 clean

all: layout schematic osdi

# LAYOUT

layout: $(ALL_CELLS:%=build/mag/%.mag) build/mag/tsense.mag

# The cells of one list, which a configuration's faults rebuild on their copy
LIST_NAMES := $(basename $(notdir $(CELL_LISTS)))
cells_of = $(shell awk '!/^\#/ && NF {print $$1}' cells/$(1).txt)
$(foreach list,$(LIST_NAMES),$(eval layout-$(list): $(patsubst %,build/mag/%.mag,$(call cells_of,$(list)))))
.PHONY: $(LIST_NAMES:%=layout-%)

build/mag/%.mag build/gds/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/log
	CELL=$* $(MAGIC) layout/build.tcl < /dev/null > build/log/$*.layout.log 2>&1 \
	    || { tail -5 build/log/$*.layout.log; exit 1; }

# The front end draws its own copies of the cells that it places, so it
# waits for none of them.
build/mag/tsense.mag build/gds/tsense.gds build/lef/tsense.lef: layout/tsense.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/log
	$(MAGIC) layout/tsense.tcl < /dev/null > build/log/tsense.layout.log 2>&1 \
	    || { grep '^tsense:' build/log/tsense.layout.log; tail -5 build/log/tsense.layout.log; exit 1; }

# SCHEMATIC

schematic: build/spice/.stamp build/spice/tsense.spice $(TSENSE_BENCHES:%=build/bench/tsense_%.spice) \
    build/bench/pnp_array_dvbe.sp build/bench/res_array_ratio.sp build/bench/cap_array_ratio.sp \
    build/bench/mirror_ratio.sp build/bench/mirror_match.sp build/bench/mirror_headroom.sp \
    build/bench/mirror_range.sp build/bench/mirror_offset.sp

build/spice/.stamp: schematic/primitives.tcl schematic/balance.tcl schematic/wiring.tcl schematic/cell_list.tcl $(CELL_LISTS)
	@mkdir -p build/spice
	for list in $(CELL_LISTS); do tclsh schematic/primitives.tcl $$list build/spice || exit 1; done
	@touch $@

build/bench/pnp_array_dvbe.sp: benches/pnp_array/dvbe.tcl benches/deck.tcl cells/pnp_array.txt schematic/cell_list.tcl
	@mkdir -p build/bench
	tclsh $< cells/pnp_array.txt $@

build/bench/%_ratio.sp: benches/%/ratio.tcl benches/deck.tcl cells/%.txt schematic/cell_list.tcl
	@mkdir -p build/bench
	tclsh $< cells/$*.txt $@

build/bench/mirror_match.sp build/bench/mirror_headroom.sp build/bench/mirror_range.sp: build/bench/mirror_%.sp: \
    benches/mirror/ratio.tcl benches/deck.tcl cells/mirror.txt schematic/cell_list.tcl
	@mkdir -p build/bench
	tclsh $< cells/mirror.txt $@ $*

build/bench/mirror_offset.sp: benches/mirror/offset.tcl benches/deck.tcl cells/mirror.txt schematic/cell_list.tcl
	@mkdir -p build/bench
	tclsh $< cells/mirror.txt $@

# xschem exits 0 on a schematic that it could not read, so the netlist's last
# line is checked. Runs started together need their own .xschem in HOME.
build/spice/tsense.spice: $(TSENSE_SYMBOL)
	@mkdir -p build/spice "$$HOME/.xschem"
	$(XSCHEM) --tcl "$(XSCHEM_SETUP); set top_is_subckt 1" -o build/spice --netlist_filename tsense.spice $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no subcircuit for tsense"; rm -f $@; exit 1; }

build/bench/tsense_%.spice: benches/tsense/%.sch $(TSENSE_SYMBOL)
	@mkdir -p build/bench "$$HOME/.xschem"
	$(XSCHEM) --tcl "$(XSCHEM_SETUP)" -o build/bench --netlist_filename tsense_$*.spice $<
	@grep -q '^\.control' $@ && grep -q '^\.end$$' $@ || { echo "xschem wrote no deck for $<"; rm -f $@; exit 1; }

# VERILOG-A MODEL

.PHONY: osdi va-fit
osdi: build/osdi/tsense.osdi

build/osdi/tsense.osdi: views/tsense.va views/tsense_fit.vams
	@mkdir -p build/osdi build/log
	openvaf views/tsense.va -o $@ > build/log/tsense.osdi.log 2>&1 || { cat build/log/tsense.osdi.log; exit 1; }

# The model's parameters come from the extracted netlist at tt, so the fit
# reruns the settle bench through signoff.
va-fit: all
	cd model && python3 va_fit.py

# OWN CHECKS

# Passes only when every cell printed its own PASS line, so a Magic that never
# ran the script cannot pass.
geometry: $(PNP_CELLS:%=build/mag/%.mag)
	rm -rf build/geometry
	output=$$(GEOMETRY_CELLS="$^" GEOMETRY_WORK=build/geometry \
	    $(MAGIC) check/geometry.tcl < /dev/null 2>&1); status=$$?; \
	grep '^geometry:' <<< "$$output"; \
	passed=$$(grep -c '^geometry: .* PASS: ' <<< "$$output"); \
	[ $$status -eq 0 ] && [ $$passed -eq $(words $^) ] \
	    || { echo "geometry: FAIL: $$passed of $(words $^) cells pass"; exit 1; }

# signoff's LVS merges series segments and compares within 1 %, so this
# holds every resistor's extracted length to its parameters.
RES_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' cells/res_array.txt)

# signoff extract prints a "wrote" line for every cell it passes, so a
# failed run prints the log's other lines, or its tail where it has none.
resistor-lengths: $(RES_CELLS:%=build/gds/%.gds)
	@mkdir -p build/log
	signoff extract signoff/res_array.toml $(RES_CELLS) > build/log/extract.log 2>&1 \
	    || { grep -v '^wrote ' build/log/extract.log || tail -5 build/log/extract.log; exit 1; }
	tclsh check/resistor_lengths.tcl cells/res_array.txt build/extracted

# The resistor array's wiring estimate against the extraction and the ratio
# bench at ff, on 100 arrays at the shortest length drawn past its bound
resistor-wiring:
	python3 studies/res_array/wiring.py

# Kit equations against one extracted resistor and one capacitor group, and
# the extracted 1:4 mirror against the same mirror from separate devices
hand-check: build/gds/res_ptat.gds build/gds/cap_hold.gds build/gds/mirror_n_simple_1to4.gds
	@mkdir -p build/log
	signoff extract signoff/res_array.toml res_ptat > build/log/extract.log 2>&1 \
	    || { grep -v '^wrote ' build/log/extract.log || tail -5 build/log/extract.log; exit 1; }
	signoff extract signoff/cap_array.toml cap_hold >> build/log/extract.log 2>&1 \
	    || { grep -v '^wrote ' build/log/extract.log || tail -5 build/log/extract.log; exit 1; }
	signoff extract signoff/mirror.toml mirror_n_simple_1to4 >> build/log/extract.log 2>&1 \
	    || { grep -v '^wrote ' build/log/extract.log || tail -5 build/log/extract.log; exit 1; }
	python3 studies/hand_check.py build/extracted

test: all
	status=0; \
	tclsh tests/all.tcl || status=1; \
	python3 -m pytest -q tests || status=1; \
	exit $$status

tolerance: all
	tclsh studies/pnp_array/tolerance.tcl
	tclsh studies/tsense/tolerance.tcl

# FRONT-END DESIGN

sizing:
	cd model && python3 sizing.py --write

# The readout's batch coefficients come from the typical corner's extracted
# netlist.
calibrate: all
	signoff sim signoff/tsense.toml temp --corner tt --samples 0
	cd model && python3 calibrate.py ../build/signoff/tsense.sim.temp/spec/temp/tt \
	    --run "signoff sim signoff/tsense.toml temp --corner tt --samples 0"

resistor-tc: all
	python3 studies/tsense/resistor_tc.py

# M12's current at ff, 55 °C and 2.0 V, from sizing and from the op bench
.PHONY: pull-up
pull-up: all
	python3 studies/tsense/pull_up.py

# The reading's noise by device at sf, ff, tt and fs, on the extracted netlist
.PHONY: noise-share
noise-share: all
	python3 studies/tsense/noise_share.py

cap-weights:
	python3 studies/cap_array/weights/fit.py

# The committed abstract of the front end, which sign-off holds equal to the
# one the layout script writes
views: build/gds/tsense.gds
	cp build/lef/tsense.lef views/tsense.lef

# The Liberty stub's pin capacitances, measured on the extracted netlist at tt
liberty: build/gds/tsense.gds
	@mkdir -p build/log
	signoff extract signoff/tsense.toml tsense > build/log/extract.log 2>&1 \
	    || { grep -v '^wrote ' build/log/extract.log || tail -5 build/log/extract.log; exit 1; }
	python3 model/liberty.py build/extracted/tsense.spice --write

# OpenROAD places the abstract in a small top level and routes to its pins
place-macro:
	python3 check/place_macro.py

# The front end's picture in its design note, drawn by KLayout
picture: build/gds/tsense.gds
	$${PYTHON_EXE:-python3} layout/picture.py $< $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp doc/tsense_layout.png

# CACE DATASHEET AND MONTE CARLO

DATASHEET_JOBS := $(shell nproc)

# CACE makes the datasheet where python3 -m cace runs, and the Tcl runner
# cace/runner.tcl where it does not. RUNNER=cace or RUNNER=tcl chooses. The
# check runs outside the checkout, whose cace/ folder Python would import.
ifneq ($(filter datasheet,$(MAKECMDGOALS)),)
ifeq ($(origin RUNNER),command line)
RUNNER_REASON := RUNNER=$(RUNNER) is given
else
RUNNER := $(if $(shell cd / && python3 -m cace --version > /dev/null 2>&1 && echo found),cace,tcl)
RUNNER_REASON := $(if $(filter cace,$(RUNNER)),python3 -m cace runs,python3 -m cace is missing)
endif
ifeq ($(filter cace tcl,$(RUNNER)),)
$(error RUNNER must be cace or tcl, not '$(RUNNER)')
endif
endif

RUNNER_NAME.cace := CACE (python3 -m cace)
RUNNER_NAME.tcl := the Tcl runner (cace/runner.tcl)

# PARAMETERS limits a run to some parameters, which writes no page; AGAINST
# names another run whose supply current this one's is held to
RUNS := build/cace/runs
DATASHEET_OUT := doc/datasheet.md
PARAMETERS :=
AGAINST :=
RUN.cace = python3 -m cace cace/tsense.yaml -s pex --run-path $(RUNS) --no-progress-bar -j $(DATASHEET_JOBS) $(if $(PARAMETERS),-p $(PARAMETERS))
RUN.tcl = tclsh cace/runner.tcl cace/tsense.yaml -s pex --run-path $(RUNS) -j $(DATASHEET_JOBS) $(if $(PARAMETERS),-p $(PARAMETERS))

# The kit's model files for each corner of the limits file
build/cace/corners.lib: cace/generate.py signoff/tsense.limits.toml signoff/tsense.toml
	python3 cace/generate.py --corners $@

# The front end's own sign-off, whose report the datasheet is compared with
build/signoff/tsense/report.json: build/gds/tsense.gds build/spice/tsense.spice build/osdi/tsense.osdi \
    $(TSENSE_BENCHES:%=build/bench/tsense_%.spice) signoff/tsense.toml signoff/tsense.limits.toml \
    benches/tsense/figures.py model/readout.py model/coefficients.json
	signoff run signoff/tsense.toml || test -f $@

# Every parameter of cace/tsense.yaml, on CACE's or the runner's own extraction of
# the layout; doc/datasheet.md and its plots are written from that run.
datasheet: all build/cace/corners.lib build/signoff/tsense/report.json
	@mkdir -p build/log
	rm -rf $(RUNS)
	@echo "datasheet: $(RUNNER_NAME.$(RUNNER)) makes this datasheet, because $(RUNNER_REASON)"
	$(RUN.$(RUNNER)) > build/log/datasheet.$(RUNNER).log 2>&1 || { tail -40 build/log/datasheet.$(RUNNER).log; exit 1; }
	python3 cace/datasheet.py $(RUNS) --report build/signoff/tsense/report.json \
	    $(if $(PARAMETERS),,--out $(DATASHEET_OUT)) $(if $(AGAINST),--against $(AGAINST))

# CI's runs of the op parameter alone. The runner's run hides CACE from
# Python, so that the datasheet step must take the runner and say so, and
# holds the runner's supply current to CACE's as well as to sign-off's.
cace-op:
	$(MAKE) --no-print-directory datasheet RUNNER=cace PARAMETERS=op

runner-op:
	@mkdir -p build/log
	set -o pipefail; PYTHONPATH=$(CURDIR)/tests/cases/hidden_cace \
	    $(MAKE) --no-print-directory datasheet PARAMETERS=op RUNS=build/cace/tcl-runs AGAINST=build/cace/runs \
	    | tee build/log/runner-op.log
	@grep -q '^datasheet: the Tcl runner (cace/runner.tcl) makes this datasheet, because python3 -m cace is missing$$' \
	    build/log/runner-op.log || { echo "runner-op: the datasheet step did not say that it took the runner"; exit 1; }

# 400 mismatch samples of the temperature bench at each corner, on the
# extracted netlist; about half an hour on 8 cores, and not part of CI
mc400: all
	python3 studies/tsense/mc400.py

# SIGN-OFF

signoff: all
	status=0; \
	for name in $(CONFIGURATIONS); do \
	    start=$$SECONDS; \
	    signoff run signoff/$$name.toml || status=1; \
	    echo "signoff/$$name.toml took $$((SECONDS - start)) s"; \
	done; \
	exit $$status

# Sign-off runs even when a unit test fails, and the pending list is printed
# last either way.
check:
	status=0; \
	$(MAKE) test || status=1; \
	$(MAKE) signoff || status=1; \
	$(MAKE) cace-op || status=1; \
	$(MAKE) runner-op || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# RELEASE

VERSION := 1.0

# Every configuration at the release bars, stopping at the first that is not
# signed off; then the datasheet of this layout, and the package with its
# manifest. The package is built, never committed.
release: all
	rm -rf build/release
	for name in $(CONFIGURATIONS); do \
	    signoff run signoff/$$name.toml --release || { echo "release: signoff/$$name.toml is not signed off"; exit 1; }; \
	done
	$(MAKE) --no-print-directory datasheet DATASHEET_OUT=build/release/sheet/datasheet.md
	python3 views/package.py --version $(VERSION) --out build/release/pastrel-$(VERSION) --datasheet build/release/sheet

clean:
	rm -rf build
