# ----------------------------------------------------------------------------
# config.mk: controller design for the stock OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# ---- Design
export DESIGN_NAME        = kabsar_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/kabsar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/kabsar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Synthesis
# At 1 MHz the paths have about 98 ns of slack, so cells are mapped for area,
# which also lowers the leakage that dominates at reduced rates.
export ABC_AREA = 1

# ---- Corners
# Timing repair sees both corners, not only the typical Liberty of synthesis.
# SLOW_LIB_FILES and FAST_LIB_FILES are the platform's.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---- Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ---- Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The 4x buffers that the flow chose for the clock tree and the port buffers held
# a third of the controller's leakage at the typical corner.
export CTS_BUF_LIST      = sg13g2_buf_1
export DONT_BUFFER_PORTS = 1

# ---- Route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without the platform's decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
