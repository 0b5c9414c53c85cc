# ==============================================================================
# config.mk                   Sequencer design configuration for ORFS
# ==============================================================================
GALUX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GALUX_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(GALUX_FLOW)/../rtl/sequencer.sv
export SDC_FILE           = $(GALUX_FLOW)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit has no Liberty below 1.28 V, so its lowest-voltage view (1.28 V,
# -40 C) stands in for the bottom of the rail. The fast view (1.95 V, -40 C)
# matches the clamp's ceiling.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(GALUX_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(GALUX_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# A 40 um core holds one met4 and one met5 strap of the stock grid.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The port budgets count from the built tree, so timing is repaired after the
# tree by post_cts.tcl, which reads the SDC again. SDC_FILE is unset by then,
# so its path is passed as GALUX_SDC.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export GALUX_SDC              = $(SDC_FILE)
export POST_CTS_TCL           = $(GALUX_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(GALUX_FLOW)/final_slack.tcl
