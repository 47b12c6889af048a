# fukuro-cells: views, sign-off and tests

# Tools and configurations
SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC       := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF     := signoff
CONFIGS     := signoff/fk_cells.toml signoff/cmldiv2.toml


FK_SRC      := $(wildcard fk/*.tcl)

# Sample cells and their primitives
FK_SAMPLES  := dp_clk_gr dp_p_gr dp_l05_gr tail_gr rl_gr
FK_PRIMS    := dp_clk dp_p dp_l05 tail rl
FK_CELLS    := $(FK_PRIMS) $(FK_SAMPLES)
FK_MAG      := $(foreach c,$(FK_CELLS),build/mag/$(c).mag build/mag/$(c).pins build/mag/$(c).spice)
FK_GDS      := $(foreach c,$(FK_SAMPLES),build/gds/$(c).gds)

# The divider and the cells its generator draws
DIV_CELLS   := dp_sense dp_latch dp_clock rl_load bias latch bridges clocks cmldiv2_core cmldiv2
DIV_MAG     := $(foreach c,$(DIV_CELLS),build/mag/$(c).mag build/mag/$(c).pins build/mag/$(c).spice)
DIV_GDS     := build/gds/cmldiv2.gds

.PHONY: all views mag gds sch extracted char crossings sens-curve sens-extracted latch-study solver-step wiring-budget mc picture drc lvs pex layout-checks wiring signoff test unit sim check-ring check-rings cace cace-venv
.DELETE_ON_ERROR:

# Build the views
all: views

views: mag gds sch

mag: $(FK_MAG) $(DIV_MAG)

gds: $(FK_GDS) $(DIV_GDS)

# Draw every sample cell in one Magic run
# Delete each target first and require it written again, since Magic exits 0
# when its script fails.
$(FK_MAG) &: gen/fk_cells.tcl $(FK_SRC)
	@rm -f $(FK_MAG) $(FK_GDS)
	@mkdir -p build/mag
	$(MAGIC) gen/fk_cells.tcl </dev/null >build/mag/fk_cells.log 2>&1 || { tail -n 20 build/mag/fk_cells.log; exit 1; }
	@for f in $(FK_MAG); do test -s $$f || { echo "make: $$f was not written by gen/fk_cells.tcl" >&2; exit 1; }; done

# Write each sample's GDS with its subcells
# Run Magic once for each cell, since a second write in one run loses the pSD
# over rppd. Magic writes no EXTBlock over rppd, so gen/extblock.py adds it.
$(FK_GDS) &: $(FK_MAG) gen/gds.tcl gen/extblock.py
	@rm -f $(FK_GDS)
	@mkdir -p build/gds
	@: >build/gds/gds.log
	for c in $(FK_SAMPLES); do CELL=$$c $(MAGIC) gen/gds.tcl </dev/null >>build/gds/gds.log 2>&1 || { tail -n 20 build/gds/gds.log; exit 1; }; done
	$${PYTHON_EXE:-python3} gen/extblock.py $(FK_GDS) >>build/gds/gds.log 2>&1 || { tail -n 20 build/gds/gds.log; exit 1; }
	@for f in $(FK_GDS); do test -s $$f || { echo "make: $$f was not written by gen/gds.tcl" >&2; exit 1; }; done

# Draw the divider in one Magic run
$(DIV_MAG) &: gen/cmldiv2.tcl $(FK_SRC)
	@rm -f $(DIV_MAG) $(DIV_GDS)
	@mkdir -p build/mag
	$(MAGIC) gen/cmldiv2.tcl </dev/null >build/mag/cmldiv2.log 2>&1 || { tail -n 20 build/mag/cmldiv2.log; exit 1; }
	@for f in $(DIV_MAG); do test -s $$f || { echo "make: $$f was not written by gen/cmldiv2.tcl" >&2; exit 1; }; done

# Write the divider's GDS with its subcells, EXTBlock added
$(DIV_GDS): $(DIV_MAG) gen/gds.tcl gen/extblock.py
	@rm -f $@
	@mkdir -p build/gds
	CELL=cmldiv2 $(MAGIC) gen/gds.tcl </dev/null >build/gds/cmldiv2.log 2>&1 || { tail -n 20 build/gds/cmldiv2.log; exit 1; }
	$${PYTHON_EXE:-python3} gen/extblock.py $@ >>build/gds/cmldiv2.log 2>&1 || { tail -n 20 build/gds/cmldiv2.log; exit 1; }
	@test -s $@ || { echo "make: $@ was not written by gen/gds.tcl" >&2; exit 1; }

# Netlist the divider with xschem
# Make $(HOME)/.xschem first, since xschem reads it. Keep the undo in memory
# in batch.
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM      := xschem -n -s -q -x --rcfile $(XSCHEMRC)
SCH_SRC     := $(wildcard xschem/*.sch xschem/*.sym)
SCH_NET     := build/sch/cmldiv2.spice

sch: $(SCH_NET)

$(SCH_NET): $(SCH_SRC)
	@rm -f $@
	@mkdir -p build/sch $(HOME)/.xschem
	$(XSCHEM) --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
		-o build/sch -N $(notdir $@) xschem/$(basename $(notdir $@)).sch </dev/null >build/sch/xschem.log 2>&1 || { tail -n 20 build/sch/xschem.log; exit 1; }
	@! grep -q "IS MISSING" $@ || { grep "IS MISSING" $@ >&2; rm -f $@; exit 1; }
	@grep -q "^\.subckt cmldiv2 vdd vss clk_p clk_n ibias i_p i_n q_p q_n$$" $@ || { echo "make: $@ lacks the cmldiv2 subckt with its pins in order" >&2; rm -f $@; exit 1; }

# Build the sizing table of sg13_lv_nmos
# The table is committed with its generator.
char:
	PDK_ROOT=$(PDK_ROOT) tclsh benches/char/table.tcl

# Extract the divider and merge its fingers
# signoff's rc extraction gives each finger its own device and nodes, and one
# transient on it took about 3.5 times as long as on the merged netlist. Write
# the merged netlist under another name first and keep it only when every
# node's capacitance matches.
FULL_NET       := build/extracted/cmldiv2.spice
MERGED_NET     := build/merged/cmldiv2.spice
WIRING_NET     := build/wiring/cmldiv2.spice
WIRING_TARGETS := benches/cmldiv2_wiring.txt

extracted: $(MERGED_NET)

$(FULL_NET): $(DIV_GDS) $(SCH_NET)
	@rm -f $@
	$(SIGNOFF) extract signoff/cmldiv2.toml cmldiv2 -D divider_extracted= --out build/extracted/signoff --to build/extracted
	@test -s $@ || { echo "make: signoff extract wrote no $@" >&2; exit 1; }

$(MERGED_NET): $(FULL_NET) gen/merge_fingers.py gen/merge_check.py $(WIRING_TARGETS)
	@rm -f $@ $@.new
	@mkdir -p $(dir $@)
	$${PYTHON_EXE:-python3} gen/merge_fingers.py $(FULL_NET) $@.new
	$${PYTHON_EXE:-python3} gen/merge_check.py $(FULL_NET) $@.new $(WIRING_TARGETS) || { rm -f $@.new; exit 1; }
	@mv $@.new $@

# Judge the layouts
drc lvs: views
	@rc=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c --only $@ || rc=1; done; exit $$rc

pex: views extracted
	@rc=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c --only $@ || rc=1; done; exit $$rc

# Draw the divider's layout picture from its GDS
picture: $(DIV_GDS)
	$${PYTHON_EXE:-python3} gen/picture.py $(DIV_GDS) doc/cmldiv2_layout.png

# Check the divider's layout: drc, lvs and pex, its ring and its wiring
# A node over its wiring target fails only while signoff/pending lists the
# miss as layout:cmldiv2-wiring. A wiring check that cannot run always fails,
# and so does one whose extraction fails, as it does on a layout that does not
# match the schematic, after drc and lvs have printed their verdicts. pex
# judges the merged netlist, so it runs only once make extracted has written
# one.
layout-checks: views
	@rc=0; $(SIGNOFF) run signoff/cmldiv2.toml --only drc,lvs || rc=1; \
	{ $(MAKE) --no-print-directory extracted && $(SIGNOFF) run signoff/cmldiv2.toml --only pex; } || rc=1; \
	$(MAKE) --no-print-directory check-ring CELL=cmldiv2 TAP=ptap PORT=vss || rc=1; \
	w=2; $(MAKE) --no-print-directory $(WIRING_NET) && { w=0; tclsh benches/meas/wiring.tcl $(WIRING_NET) $(WIRING_TARGETS) || w=$$?; }; \
	if [ $$w -eq 1 ] && grep -q '^layout:cmldiv2-wiring ' signoff/pending; then \
		echo "make: the wiring misses stand on signoff/pending as layout:cmldiv2-wiring"; \
	elif [ $$w -ne 0 ]; then rc=1; fi; \
	exit $$rc

# Extract the divider with capacitance alone
# Delete the netlist first, so that a failed extraction leaves none to judge.
$(WIRING_NET): $(DIV_GDS) $(SCH_NET)
	@rm -f $@
	$(SIGNOFF) extract signoff/cmldiv2.toml cmldiv2 -D divider_extracted= -D divider_parasitics=c --out build/wiring/signoff --to build/wiring
	@test -s $@ || { echo "make: signoff extract wrote no $@" >&2; exit 1; }

# Print the divider's wiring against its targets
wiring: $(WIRING_NET)
	tclsh benches/meas/wiring.tcl $(WIRING_NET) $(WIRING_TARGETS)

# Check one cell's ring
# Draw the views first only when MAG is build/mag.
check-ring: $(if $(CELL),$(if $(filter build/mag,$(or $(MAG),build/mag)),mag))
	@test -n "$(CELL)" || { echo "make check-ring: name the cell, CELL=..." >&2; exit 1; }
	@mkdir -p build/ringcheck
	@CELL="$(CELL)" PORT="$(or $(PORT),vss)" TAP="$(or $(TAP),ptap)" MAG="$(or $(MAG),build/mag)" \
		$(MAGIC) gen/ringcheck.tcl </dev/null >build/ringcheck/$(CELL).log

# Rings around transistors, as CELL:TAP on port b
RING_SAMPLES := dp_clk_gr:ptap dp_p_gr:ntap dp_l05_gr:ptap tail_gr:ptap

check-rings: mag
	@rc=0; for s in $(RING_SAMPLES); do \
		$(MAKE) --no-print-directory check-ring CELL=$${s%%:*} TAP=$${s##*:} PORT=b || rc=1; \
	done; exit $$rc

# Sign off every configuration
# Print the passed items too, so that the log shows every row's figure.
signoff: views extracted
	@rc=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c -v || rc=1; done; exit $$rc

# Run the crossings study, outside CI
crossings: views
	$(SIGNOFF) sim signoff/cmldiv2_crossings.toml divide --schematic
	$(SIGNOFF) sim signoff/cmldiv2_crossings.toml swing --schematic

# Run one bench while designing
CONFIG ?= signoff/cmldiv2.toml
sim: views
	$(SIGNOFF) sim $(CONFIG) $(BENCH)

# Draw the sensitivity curves
# The curves run outside CI. matplotlib lives in a venv of its own in build/.
PLOT_VENV   := build/plot-venv

$(PLOT_VENV)/installed:
	@rm -rf $(PLOT_VENV)
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib==3.9.2
	@touch $@

sens-curve: views $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python benches/char/sens_curve.py

# Sweep the latch-to-sense width ratio, outside CI
latch-study: views $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python benches/char/latch_study.py

# Run the sensitivity study on the extraction, outside CI
# SENS_ARGS passes more options of the study, such as --jobs 4 or --from FILE.
SENS_ARGS   ?=

sens-extracted: views $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python benches/char/sens_extracted.py $(SENS_ARGS)

# Compare KLU with the default solver, a 10 ps step with 5 ps and the merged
# fingers with Magic's full extraction, outside CI
# SOLVER_ARGS passes options such as --netlist merged.
SOLVER_ARGS ?=

solver-step: views
	python3 benches/char/solver_step.py $(SOLVER_ARGS)

# Find the wiring budget with every node loaded together, outside CI
# BUDGET_ARGS passes options such as --grid 0.8,1.2,1.6,2.0,2.4.
wiring-budget: views
	$${PYTHON_EXE:-python3} benches/char/wiring_budget.py $(BUDGET_ARGS)

# Run the mismatch samples, outside CI
# N samples at each condition of the Monte Carlo rows, JOBS ngspice runs at a
# time. SCHEMATIC=1 takes the schematic in place of the extraction, and
# MC_PARALLEL_ARGS passes options to GNU parallel, such as --sshloginfile FILE.
N                ?= 500
JOBS             ?= $(shell nproc)
SCHEMATIC        ?=
MC_PARALLEL_ARGS ?=
MC_NETLIST       := $(if $(filter 1,$(SCHEMATIC)),$(SCH_NET),$(MERGED_NET))

mc: $(MC_NETLIST) $(PLOT_VENV)/installed
	PDK_ROOT=$(PDK_ROOT) $(PLOT_VENV)/bin/python benches/mc/runner.py --samples $(N) --jobs $(JOBS) \
		--netlist $(MC_NETLIST) --parallel-args="$(MC_PARALLEL_ARGS)"

# Characterize the divider with CACE
# The venv in build/cace holds the pinned CACE. CACE_NETLIST selects the
# netlist under test, CACE_JOBS the parallel ngspice runs, and CACE_ARGS
# passes more options to cace/run.py, such as --parameter swing.
CACE_VENV    := build/cace/venv
CACE_STAMP   := $(CACE_VENV)/installed
CACE_NETLIST ?= $(SCH_NET)
CACE_JOBS    ?= $(shell nproc)
CACE_ARGS    ?=

cace-venv: $(CACE_STAMP)

$(CACE_STAMP): cace/requirements.txt
	@rm -rf $(CACE_VENV)
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet --disable-pip-version-check -r cace/requirements.txt
	$(CACE_VENV)/bin/cace --version
	@touch $@

cace: views cace-venv $(CACE_NETLIST)
	PDK_ROOT=$(PDK_ROOT) $(CACE_VENV)/bin/python cace/run.py --netlist $(CACE_NETLIST) --jobs $(CACE_JOBS) $(CACE_ARGS)

# Run the unit tests
unit:
	@mkdir -p build/test
	tclsh tests/run.tcl

# Run every test, then print the pending list
test:
	@rc=0; $(MAKE) --no-print-directory unit || rc=1; \
	$(MAKE) --no-print-directory check-rings || rc=1; \
	$(MAKE) --no-print-directory layout-checks || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	$(MAKE) --no-print-directory mc N=2 JOBS=2 || rc=1; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	echo "--- unit tests ---"; cat build/test/summary 2>/dev/null || { echo "0 passed, 1 failed"; rc=1; }; \
	exit $$rc
