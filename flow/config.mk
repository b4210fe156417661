# ----------------------------------------------------------------------------
# config.mk  stock flow settings for fessa_ctrl
# ----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME     = fessa_ctrl
export DESIGN_NICKNAME = fessa_ctrl
export PLATFORM        = sky130hd

# The flow starts from the gate netlist that the transistor benches simulate
export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/fessa_ctrl.sv
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/ctrl/fessa_ctrl.v
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc
export FLOW_SDC            = $(FLOW_DIR)/constraint.sdc

# ============================================================================
# Corners
# ============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ============================================================================
# Floorplan and placement
# ============================================================================

# The smallest core that the kit grid's met4 straps fit, which keeps
# short the wires that the simulated netlist lacks
export DIE_AREA      = 0 0 45.54 43.52
export CORE_AREA     = 2.76 2.72 42.78 40.8
export PLACE_DENSITY = 0.70

# Keep every netlist cell as simulated
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# ============================================================================
# Timing repair
# ============================================================================

export HOLD_SLACK_MARGIN      = 0.02
export SETUP_SLACK_MARGIN     = 0.0
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ============================================================================
# Run
# ============================================================================

export NUM_CORES ?= 1
