SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELL_LISTS := $(wildcard cells/*.txt)
PNP_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' cells/pnp_array.txt)
ALL_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' $(CELL_LISTS))
LAYOUT_SOURCES := $(wildcard pastrel/*.tcl) layout/build.tcl $(CELL_LISTS)

CONFIGURATIONS := pnp_array

.PHONY: all layout schematic signoff check test geometry tolerance clean

all: layout schematic

# LAYOUT

layout: $(ALL_CELLS:%=build/mag/%.mag)

build/mag/%.mag build/gds/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/log
	CELL=$* $(MAGIC) layout/build.tcl > build/log/$*.layout.log 2>&1 \
	    || { tail -5 build/log/$*.layout.log; exit 1; }

# SCHEMATIC

schematic: build/spice/.stamp

build/spice/.stamp: schematic/primitives.tcl $(CELL_LISTS)
	@mkdir -p build/spice
	for list in $(CELL_LISTS); do tclsh schematic/primitives.tcl $$list build/spice || exit 1; done
	@touch $@

# OWN CHECKS

geometry: $(PNP_CELLS:%=build/mag/%.mag)
	rm -rf build/geometry
	GEOMETRY_CELLS="$^" GEOMETRY_WORK=build/geometry $(MAGIC) check/geometry.tcl 2>&1 \
	    | grep '^geometry:'; exit $${PIPESTATUS[0]}

test: all
	tclsh tests/all.tcl

tolerance: all
	tclsh benches/pnp_array/tolerance.tcl

# SIGN-OFF

signoff: all
	status=0; \
	for name in $(CONFIGURATIONS); do \
	    signoff run signoff/$$name.toml || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf build
