# ---------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts design of the fold sequencer
# ---------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)
KIT_LIB         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = fold_sequencer
export DESIGN_NICKNAME    = fold_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/fold_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/fold_sequencer.sdc

# floorplan
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# The stock flow repairs one corner unless it is given both. The kit has no
# Liberty at ss_0C_1v71 or ff_70C_1v89, so the points just outside them are
# taken: 1.60 V for slow and 1.95 V at -40 C for fast.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.25

# Timing repair runs after the SDC is read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl
export FOLD_SEQUENCER_SDC     = $(FLOW_DESIGN_DIR)/fold_sequencer.sdc
