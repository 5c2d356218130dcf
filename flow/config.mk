# ==============================================================================
# config.mk    ORFS settings of the trim search on sky130hd
# ==============================================================================

FLOW_SOURCE_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT    := $(abspath $(FLOW_SOURCE_DIR)/..)
CELL_LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = trim_sar
export DESIGN_NICKNAME    = trim_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SDC_FILE           = $(FLOW_SOURCE_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Repair at both corners, not only the typical one the platform names
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2

# ------------------------------------------------------------------------------
# Floorplan and routing
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 35

# Keep the edge pins clear of the last met4 strap's via stack (met3 spacing)
export CORE_MARGIN        = 10
