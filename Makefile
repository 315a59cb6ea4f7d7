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

# A failed Magic or writer run must not leave an older layout behind.
.DELETE_ON_ERROR:

.PHONY: all layout schematic signoff check test geometry tolerance clean

all: layout schematic

# LAYOUT

layout: $(ALL_CELLS:%=build/mag/%.mag)

build/mag/%.mag build/gds/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/log
	CELL=$* $(MAGIC) layout/build.tcl < /dev/null > build/log/$*.layout.log 2>&1 \
	    || { tail -5 build/log/$*.layout.log; exit 1; }

# SCHEMATIC

schematic: build/spice/.stamp

build/spice/.stamp: schematic/primitives.tcl $(CELL_LISTS)
	@mkdir -p build/spice
	for list in $(CELL_LISTS); do tclsh schematic/primitives.tcl $$list build/spice || exit 1; done
	@touch $@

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
	exit $$status

# Sign-off runs even when a unit test fails, and the pending list is printed
# last either way.
check:
	status=0; \
	$(MAKE) test || status=1; \
	$(MAKE) signoff || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
