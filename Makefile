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

# Refuse a bad SEED while the Makefile is read, so nothing is built first
SEED_REST   := $(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(SEED)))))))))))
ifneq ($(filter cal cal-figures,$(MAKECMDGOALS)),)
ifneq ($(words $(SEED))$(SEED_REST)$(filter 0%,$(SEED)),1)
$(error SEED must be a positive integer such as 3, not '$(SEED)')
endif
endif

.PHONY: all corner-name cosim logic logic-figures sim cal model agree test signoff clean

all: cosim logic model-build

# ------------------------------------------------------------------------------
# Modulator runs
# ------------------------------------------------------------------------------

corner-name:
	@test -n "$(CORNER_NAME)" || { echo "CORNER must be tt, ss or ff (or ss_cold, ff_hot), not $(CORNER)"; exit 1; }

SIM_RUN     ?= $(BUILD)/sim/$(CORNER_NAME)

# Print each level and ramp window from the run's post logs, even when a row
# fails, then keep signoff's status
sim: corner-name cosim layout-draw
	signoff sim $(CONFIG) dc ramp --corner $(CORNER_NAME) --out $(SIM_RUN); \
	status=$$?; \
	$(PYTHON) -m jujac.dc summary $(SIM_RUN)/spec/dc/$(CORNER_NAME)/post.log || status=1; \
	$(PYTHON) -m jujac.ramp summary $(SIM_RUN)/spec/ramp/$(CORNER_NAME)/post.log || status=1; \
	exit $$status

HOLD_RUN    ?= $(BUILD)/hold
HOLD_RECORD ?= $(ROOT)/doc/hold.md

.PHONY: hold

# Three corners side by side, then the generated record, written even when a
# run fails. About an hour of wall time, outside CI.
hold: layout-draw
	signoff sim $(CONFIG) hold --corner tt,ss_cold,ff_hot -j 3 --out $(HOLD_RUN); \
	status=$$?; \
	$(PYTHON) -m jujac.hold record $(HOLD_RUN) --output $(HOLD_RECORD) || status=1; \
	exit $$status

OVERLOAD_RUN     ?= $(BUILD)/overload
OVERLOAD_RECORD  ?= $(ROOT)/doc/overload.md
OVERLOAD_CORNER  ?= tt
OVERLOAD_SAMPLE  ?= 1
OVERLOAD_WHY     ?= the sample of the highest leak pole in the integ bench, integ2 at 1130 Hz
OVERLOAD_SAMPLES := $(if $(filter 1,$(OVERLOAD_SAMPLE)),2,$(OVERLOAD_SAMPLE))

.PHONY: overload

# signoff runs samples 1 to N and never one alone, so the chosen sample runs
# with those before it, three at a time, then the generated record, written
# even when a run fails. About 28 CPU minutes a sample at tt, outside CI.
overload: layout-draw
	signoff sim $(CONFIG) overload --corner $(OVERLOAD_CORNER) --samples $(OVERLOAD_SAMPLES) -j 3 --out $(OVERLOAD_RUN); \
	status=$$?; \
	$(PYTHON) -m jujac.overload record $(OVERLOAD_RUN) --corner $(OVERLOAD_CORNER) --sample $(OVERLOAD_SAMPLE) \
	    --why "$(OVERLOAD_WHY)" --output $(OVERLOAD_RECORD) || status=1; \
	exit $$status

CAL_RUN       ?= $(BUILD)/cal/$(CORNER_NAME)_$(SEED)
MODEL_RUN     ?= $(BUILD)/model_runs/$(CORNER_NAME)
CAL_FIGURES   := $(foreach cell,0 1 2 3 4 5 6,unit_current_before_$(cell) unit_current_after_$(cell))
MODEL_FIGURES := sndr_db sfdr_db worst_pattern_sndr_db

# Figures of every run of a bench by name, failing on a run without a number
# for one: $(call run_figures,folder,bench,log,figures,unit)
run_figures = bad=0; \
	for log in $(1)/spec/$(2)/*/$(3); do \
	  test -f "$$log" || { echo "no run of $(2) in $(1)/spec/$(2)"; bad=1; continue; }; \
	  awk -v wanted='$(4)' -v unit='$(5)' -v run="$$(basename $$(dirname $$log))" ' \
	    $$2 == "=" { found[$$1] = $$3 } \
	    END { count = split(wanted, names, " "); \
	          for (i = 1; i <= count; i++) { \
	            value = found[names[i]]; \
	            if (value ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$$/) \
	              printf "%-18s %-24s = %10s %s\n", run, names[i], value, unit; \
	            else { printf "%-18s %-24s reads %s\n", run, names[i], value == "" ? "nothing" : value; bad = 1 } \
	          } \
	          exit bad }' "$$log" || bad=1; \
	done; \
	test $$bad = 0

.PHONY: cal-figures model-figures

CAL_SIM   = signoff sim $(CONFIG) cal --corner $(CORNER_NAME) --samples 2 --seed $(SEED) -j 2 --out $(CAL_RUN)
MODEL_SIM = signoff sim $(CONFIG) model --corner $(CORNER_NAME) -j 3 --out $(MODEL_RUN)

# Print each sample's figures even when a row fails, then keep signoff's
# status. Call the figures inline, since make -n runs any line with $(MAKE).
cal: corner-name cosim layout-draw
	@echo '$(CAL_SIM)'; $(CAL_SIM); \
	status=$$?; { $(call run_figures,$(CAL_RUN),cal,run.log,$(CAL_FIGURES),nA); } || status=1; exit $$status

cal-figures:
	@$(call run_figures,$(CAL_RUN),cal,run.log,$(CAL_FIGURES),nA)

# Block runs of the corner's three mismatch samples, the fit and the model's
# spectra, about four CPU minutes
model: corner-name model-build layout-draw
	@echo '$(MODEL_SIM)'; $(MODEL_SIM); \
	status=$$?; { $(call run_figures,$(MODEL_RUN),model,command.log,$(MODEL_FIGURES),dB); } || status=1; exit $$status

model-figures:
	@$(call run_figures,$(MODEL_RUN),model,command.log,$(MODEL_FIGURES),dB)

agree: corner-name model-build layout-draw
	signoff sim $(CONFIG) agree --corner $(CORNER_NAME) --out $(BUILD)/agree/$(CORNER_NAME)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: logic
	$(PYTHON) -m pytest -q tests

signoff: cosim model-build layout-draw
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

LOGIC_WEIGHTS := $(ROOT)/tests/cases/trim_weights.txt

$(LOGIC_DIR)/trim_sar_tb.log: $(TRIM_RTL) $(LOGIC_TB) $(LOGIC_WEIGHTS)
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/trim_sar_tb.vvp $(TRIM_RTL) $(LOGIC_TB)
	$(VVP) $(LOGIC_DIR)/trim_sar_tb.vvp +weights=$(LOGIC_WEIGHTS) > $@.part
	mv $@.part $@

# ------------------------------------------------------------------------------
# Logic flow
# ------------------------------------------------------------------------------
# The kit's ORFS flow routes the trim search in build/flow, then OpenSTA times
# it at the slow and the fast corner, one OpenROAD run each. About 3 CPU minutes.

FLOW_DIR     := $(BUILD)/flow
FLOW_LOG     := $(FLOW_DIR)/flow.log
FLOW_SOURCES := $(TRIM_RTL) $(addprefix $(ROOT)/flow/,config.mk constraint.sdc sta.tcl run_flow.sh)

.PHONY: flow flow-figures

flow: flow-figures
	@awk '/^(setup|hold)_slack_ns = / && !($$3 >= 0) { bad = 1 } \
	      /^route_violations = / && $$3 != 0 { bad = 1 } END { exit bad }' $(FLOW_LOG)

flow-figures: $(FLOW_LOG)
	@grep -E '^(setup_slack_ns|hold_slack_ns|route_violations) = ' $<

# A failed flow prints its figures as failed and leaves no log
$(FLOW_LOG): $(FLOW_SOURCES)
	mkdir -p $(FLOW_DIR)
	$(ROOT)/flow/run_flow.sh $(FLOW_DIR) > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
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
# Model build
# ------------------------------------------------------------------------------
# Verilator builds the model that the tests and benches run. Icarus only
# compiles it, which keeps the source plain SystemVerilog.

MODEL_DIR     := $(BUILD)/model
MODEL_BINARY  := $(MODEL_DIR)/jujac_model
MODEL_ICARUS  := $(MODEL_DIR)/jujac_model.vvp
MODEL_SOURCES := $(TRIM_RTL) $(ROOT)/model/jujac_model.sv $(ROOT)/model/model_bench.sv
MODEL_MAIN    := $(ROOT)/model/model_main.cpp
MODEL_FLAGS   := --cc --exe --build --build-jobs 2 --timing --no-sched-zero-delay -O3 \
                 --timescale 1ns/1fs -Wno-DECLFILENAME -CFLAGS -O2 -CFLAGS -DVL_USER_FINISH

.PHONY: model-build model-clean

model-build: $(MODEL_BINARY) $(MODEL_ICARUS)

$(MODEL_BINARY): $(MODEL_SOURCES) $(MODEL_MAIN)
	mkdir -p $(@D)
	verilator $(MODEL_FLAGS) --Mdir $(MODEL_DIR)/verilator --top-module model_bench \
	    -o $@ $^ > $(MODEL_DIR)/verilator.log 2>&1 || { cat $(MODEL_DIR)/verilator.log; exit 1; }

$(MODEL_ICARUS): $(MODEL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

model-clean:
	rm -rf $(MODEL_DIR)

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# The datasheet and its plots read one sign-off run, the folder DATASHEET_RUN,
# named by RUN_NAME in the text and in every title, and write into DOC_DIR.
# Give DOC_DIR=doc for the committed copy. The datasheet refuses a run without
# every row. Each plot fails alone when the run lacks its bench, so make -k
# plots draws what the run holds.

DATASHEET_RUN    ?= $(BUILD)/signoff/jujac
DATASHEET_CONFIG ?= $(CONFIG)
DATASHEET_VALUES ?= $(DATASHEET_RUN)/spec/values.csv
DOC_DIR          ?= $(BUILD)/doc
RUN_NAME         ?= signoff run of signoff/jujac.toml
MODEL_FREQUENCY  ?=

.PHONY: datasheet plots plot-spectrum plot-mean-code plot-unit-currents

datasheet:
	cd $(ROOT) && $(PYTHON) -m jujac.datasheet $(DATASHEET_VALUES) --run "$(RUN_NAME)" --config $(DATASHEET_CONFIG) \
	    --plots $(DOC_DIR) --output $(DOC_DIR)/datasheet.md

plots: plot-spectrum plot-mean-code plot-unit-currents

plot-spectrum:
	cd $(ROOT) && $(PYTHON) -m jujac.plots spectrum $(DATASHEET_RUN) --run "$(RUN_NAME)" --config $(DATASHEET_CONFIG) --output $(DOC_DIR) \
	    $(if $(MODEL_FREQUENCY),--frequency $(MODEL_FREQUENCY))

plot-mean-code:
	cd $(ROOT) && $(PYTHON) -m jujac.plots mean-code $(DATASHEET_RUN) --run "$(RUN_NAME)" --config $(DATASHEET_CONFIG) --output $(DOC_DIR)

plot-unit-currents:
	cd $(ROOT) && $(PYTHON) -m jujac.plots unit-currents $(DATASHEET_RUN) --run "$(RUN_NAME)" --config $(DATASHEET_CONFIG) --output $(DOC_DIR)

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean: model-clean
	rm -rf $(COSIM_DIR) $(LOGIC_DIR) $(BUILD)/flow

# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------
# Block benches once, outside CI, at the crossings of the specification's
# ranges, then doc/crossings.md. The block runs take about 85 minutes of CPU
# in all, and each of the three dc runs 35 to 45 minutes, so run with -j 3.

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
# line bounded at 12.5 ns
$(CROSSINGS_DIR)/dc_half_step.sp: $(ROOT)/benches/dc.sp
	mkdir -p $(@D)
	test "$$(grep -c '^tran .* 0 12.5n$$' $<)" = 1
	sed -e '1s/.*/JUJAC dc levels with a 6.25 ns step bound, generated by make crossings from benches\/dc.sp/' \
	    -e 's/^\(tran .* 0 \)12.5n$$/\16.25n/' $< > $@.part
	mv $@.part $@
