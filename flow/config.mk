# ----------------------------------------------------------------------
# config.mk  stock-flow settings of the wake-up sequencer
# ----------------------------------------------------------------------

LV_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LV_ROOT := $(abspath $(LV_FLOW)/..)
LV_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ------------------------------------------------------------
export DESIGN_NAME        = lv_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LV_ROOT)/rtl/lv_sequencer.sv $(LV_ROOT)/rtl/lv_clock_gate.sv
export SDC_FILE           = $(LV_FLOW)/lv_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ---- corners -----------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LV_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LV_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan ---------------------------------------------------------
# core edges on the site and row grid (0.46 x 2.72 um)
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5.52 5.44 64.40 65.28
export PLACE_DENSITY      = 0.55

# ---- timing repair -----------------------------------------------------
# The port budgets follow the built tree, so repair after the tree runs
# in the post-tree hook, once the SDC has been read again. The flow
# clears SDC_FILE before that step, hence the second name.
export HOLD_SLACK_MARGIN      = 0.100
export SKIP_CTS_REPAIR_TIMING = 1
export LV_SDC_FILE            = $(SDC_FILE)
export POST_CTS_TCL           = $(LV_FLOW)/post_cts.tcl

# ---- legalisation ------------------------------------------------------
export PRE_DETAIL_PLACE_TCL   = $(LV_FLOW)/padding.tcl
export PRE_CTS_TCL            = $(LV_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(LV_FLOW)/padding.tcl
