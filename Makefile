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

sim: corner-name cosim
	signoff sim $(CONFIG) dc ramp --corner $(CORNER_NAME) --out $(BUILD)/sim/$(CORNER_NAME)

cal: corner-name cosim
	signoff sim $(CONFIG) cal --corner $(CORNER_NAME) --samples 2 --seed $(SEED) -j 2 --out $(BUILD)/cal/$(CORNER_NAME)_$(SEED)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: logic
	$(PYTHON) -m pytest -q tests

signoff: cosim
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
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR)
