# fukuro-cells: views, sign-off and tests.
#   make signoff   the main job: views, then signoff on every configuration
#   make test      unit tests, then make signoff, then the pending list
# Every Magic script runs inside catch and exits 1 on an error (design review
# R6); each target is deleted before it is remade, and the recipe fails if it
# was not written again. drc, lvs and pex depend on the views, whose files
# depend on fk/*.tcl and gen/*.tcl (R5).

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC       := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF     := signoff
CONFIGS     := signoff/fk_cells.toml signoff/cmldiv2.toml
# Configurations with a layout to judge: `signoff run --only drc` on one that
# has none judges nothing and fails. cmldiv2 joins when gen/cmldiv2.tcl exists.
LAYOUT_CONFIGS := signoff/fk_cells.toml

FK_SRC      := $(wildcard fk/*.tcl)

# The sample cells of signoff/fk_cells.toml (each a primitive inside its ring)
# and the primitives that gen/fk_cells.tcl draws for them.
FK_SAMPLES  := dp_clk_gr dp_p_gr dp_l05_gr
FK_PRIMS    := dp_clk dp_p dp_l05
FK_CELLS    := $(FK_PRIMS) $(FK_SAMPLES)
FK_MAG      := $(foreach c,$(FK_CELLS),build/mag/$(c).mag build/mag/$(c).pins build/mag/$(c).spice)
FK_GDS      := $(foreach c,$(FK_SAMPLES),build/gds/$(c).gds)

.PHONY: all views mag gds drc lvs pex signoff test unit sim
.DELETE_ON_ERROR:

all: views

views: mag gds

mag: $(FK_MAG)

gds: $(FK_GDS)

# One Magic run draws every fk sample cell.
$(FK_MAG) &: gen/fk_cells.tcl $(FK_SRC)
	@rm -f $(FK_MAG) $(FK_GDS)
	@mkdir -p build/mag
	$(MAGIC) gen/fk_cells.tcl </dev/null >build/mag/fk_cells.log 2>&1 || { tail -n 20 build/mag/fk_cells.log; exit 1; }
	@for f in $(FK_MAG); do test -s $$f || { echo "make: $$f was not written by gen/fk_cells.tcl" >&2; exit 1; }; done

# Magic writes the GDS of each sample cell with its subcells.
$(FK_GDS) &: $(FK_MAG) gen/gds.tcl
	@rm -f $(FK_GDS)
	@mkdir -p build/gds
	CELLS="$(FK_SAMPLES)" $(MAGIC) gen/gds.tcl </dev/null >build/gds/gds.log 2>&1 || { tail -n 20 build/gds/gds.log; exit 1; }
	@for f in $(FK_GDS); do test -s $$f || { echo "make: $$f was not written by gen/gds.tcl" >&2; exit 1; }; done

drc lvs pex: views
	@rc=0; for c in $(LAYOUT_CONFIGS); do $(SIGNOFF) run $$c --only $@ || rc=1; done; exit $$rc

signoff: views
	@rc=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || rc=1; done; exit $$rc

# make sim BENCH=x [CONFIG=signoff/cmldiv2.toml]: one bench while designing.
CONFIG ?= signoff/cmldiv2.toml
sim: views
	$(SIGNOFF) sim $(CONFIG) $(BENCH)

unit:
	@mkdir -p build/test
	tclsh tests/run.tcl

test:
	@rc=0; $(MAKE) --no-print-directory unit || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	echo "--- unit tests ---"; cat build/test/summary 2>/dev/null || { echo "0 passed, 1 failed"; rc=1; }; \
	exit $$rc
