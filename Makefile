# ==============================================================================
# Makefile    Builds and checks of the JUJAC modulator
# ==============================================================================

ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD       := $(ROOT)/build

NGSPICE     := ngspice
VLNGGEN     := /usr/local/share/ngspice/scripts/vlnggen
IVERILOG    := iverilog -g2012
VVP         := vvp -n

TRIM_RTL    := $(ROOT)/rtl/trim_sar.sv
COSIM_RTL   := $(TRIM_RTL) $(ROOT)/rtl/trim_sar_cosim.sv
COSIM_DIR   := $(BUILD)/cosim
COSIM_LIB   := $(COSIM_DIR)/trim_sar_cosim.so

LOGIC_DIR   := $(BUILD)/logic
LOGIC_TB    := $(ROOT)/tests/trim_sar_tb.sv

CONFIG      := signoff/jujac.toml
CORNER      ?= tt
SEED        ?= 1
CORNER_NAME := $(or $(filter tt ss_cold ff_hot,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_cold),$(if $(filter ff,$(CORNER)),ff_hot))
PYTHON      ?= python3

.PHONY: all corner-name cosim logic logic-figures sim cal test signoff clean

all: cosim logic

# ------------------------------------------------------------------------------
# Modulator runs
# ------------------------------------------------------------------------------

corner-name:
	@test -n "$(CORNER_NAME)" || { echo "CORNER must be tt, ss or ff (or ss_cold, ff_hot), not $(CORNER)"; exit 1; }

sim: corner-name cosim layout-draw
	signoff sim $(CONFIG) dc ramp --corner $(CORNER_NAME) --out $(BUILD)/sim/$(CORNER_NAME)

cal: corner-name cosim layout-draw
	signoff sim $(CONFIG) cal --corner $(CORNER_NAME) --samples 2 --seed $(SEED) -j 2 --out $(BUILD)/cal/$(CORNER_NAME)_$(SEED)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: logic
	$(PYTHON) -m pytest -q tests

signoff: cosim layout-draw
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Co-simulation library
# ------------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# vlnggen names its output after a .v source only, so the .sv build comes out
# as .so and is renamed. --x-initial-edge lets a reset held from time zero act
# before the first clock edge in the two-state model.
$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) -b $(VLNGGEN) -- --x-initial-edge \
	    --top-module trim_sar_cosim $(COSIM_RTL) > vlnggen.log 2>&1
	grep -q 'digital_in,2,0'                         $(COSIM_DIR)/_obj_dir/inputs.h
	tr -d '\n' < $(COSIM_DIR)/_obj_dir/outputs.h \
	    | grep -q 'first_out,23,0).*second_out,23,0)'
	mv $(COSIM_DIR)/.so $@

# ------------------------------------------------------------------------------
# Logic checks
# ------------------------------------------------------------------------------

logic: logic-figures
	@grep -q '^failures = 0$$'        $(LOGIC_DIR)/trim_sar_tb.log
	@grep -q '^unknown_outputs = 0$$' $(LOGIC_DIR)/trim_sar_tb.log

# Prints the figures and leaves the judgement to sign-off, so a failing check
# is a figure and not a crash
logic-figures: $(LOGIC_DIR)/trim_sar_tb.log
	@grep -E '^(failures|unknown_outputs) = ' $<

$(LOGIC_DIR)/trim_sar_tb.log: $(TRIM_RTL) $(LOGIC_TB)
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/trim_sar_tb.vvp $(TRIM_RTL) $(LOGIC_TB)
	$(VVP) $(LOGIC_DIR)/trim_sar_tb.vvp > $@.part
	mv $@.part $@

# ------------------------------------------------------------------------------
# Unit array layout
# ------------------------------------------------------------------------------
# Magic draws the array into build/layout, then sign-off checks it: DRC in
# KLayout and Magic, netgen LVS, extraction and the extracted trim bench.

MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR   := $(BUILD)/layout
LAYOUT_GDS   := $(LAYOUT_DIR)/unit_array.gds
LAYOUT_PNG   := $(ROOT)/doc/unit_array_layout.png
KLAYOUT_PY   ?= $(or $(PYTHON_EXE),python3)
LAYOUT_JOBS  ?= 2

.PHONY: layout layout-draw layout-png

layout: layout-draw
	signoff run -j $(LAYOUT_JOBS) signoff/unit_array.toml

# Magic exits 0 whatever the script met, so the log's last figure decides
layout-draw:
	mkdir -p $(LAYOUT_DIR)
	cd $(ROOT) && $(MAGIC) layout/unit_array.tcl > $(LAYOUT_DIR)/draw.log 2>&1
	grep -q '^drc_count = 0$$' $(LAYOUT_DIR)/draw.log
	test -s $(LAYOUT_GDS)

layout-png: layout-draw
	$(KLAYOUT_PY) layout/unit_array_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR)

# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------
# Block benches once, outside CI, at the crossings of the specification's
# ranges, then doc/crossings.md. Run with -j 2 at most. The two dc runs take 10
# to 15 minutes each.

CROSSINGS_CONFIG := crossings/jujac_crossings.toml
CROSSINGS_DIR    := $(BUILD)/crossings
CROSSING_CORNERS := ss_cold ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := bias latch integ noise copier power
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(addprefix $(corner)/,$(CROSSING_BENCHES)))
CROSSING_DC_RUNS := ff_hot_low_supply/dc tt/dc tt/dc_half_step
CROSSING_SOURCES := $(CROSSINGS_CONFIG) $(CONFIG) $(wildcard $(ROOT)/cells/*.spice)

.PHONY: crossings crossings-blocks crossings-dc crossings-table

crossings: crossings-blocks crossings-dc
	$(MAKE) --no-print-directory crossings-table

crossings-blocks: $(CROSSING_RUNS:%=$(CROSSINGS_DIR)/%.log)

crossings-dc: $(CROSSING_DC_RUNS:%=$(CROSSINGS_DIR)/%.log)

# Table of the runs made so far, the missing ones listed as not run
crossings-table:
	$(PYTHON) -m jujac.crossings $(CROSSINGS_DIR) $(CROSSING_RUNS) $(CROSSING_DC_RUNS) > doc/crossings.md.part
	mv doc/crossings.md.part doc/crossings.md

# Hold every run at its corner's own supply and temperature, which a row with
# its own (power) would otherwise replace. Keep the log of a failed run too,
# with signoff's exit status on its last line.
$(CROSSINGS_DIR)/%.log: $(CROSSING_SOURCES)
	mkdir -p $(@D)
	settings="$$($(PYTHON) -m jujac.crossings --at $(*D))" && \
	{ signoff sim $(CROSSINGS_CONFIG) $(*F) --corner $(*D) $$settings --out $(CROSSINGS_DIR)/$* > $@.part 2>&1; \
	  echo "signoff exit status $$?" >> $@.part; }
	mv $@.part $@

$(foreach run,$(CROSSING_RUNS) ff_hot_low_supply/dc tt/dc,$(eval $(CROSSINGS_DIR)/$(run).log: $(ROOT)/benches/$(notdir $(run)).sp))
$(CROSSINGS_DIR)/tt/dc_half_step.log: $(CROSSINGS_DIR)/dc_half_step.sp

# Halve the dc deck's step bound, and stop if the deck no longer has one tran
# line bounded at 50 ns
$(CROSSINGS_DIR)/dc_half_step.sp: $(ROOT)/benches/dc.sp
	mkdir -p $(@D)
	test "$$(grep -c '^tran .* 0 50n$$' $<)" = 1
	sed -e '1s/.*/JUJAC dc levels with a 25 ns step bound, generated by make crossings from benches\/dc.sp/' \
	    -e 's/^\(tran .* 0 \)50n$$/\125n/' $< > $@.part
	mv $@.part $@
