# TX die: word clock divider, registers, sequence, generators and 16:8 stages
export DESIGN_DIR      = tx
export DESIGN_NAME     = scrim_tx
export DESIGN_NICKNAME = scrim_tx
include $(SCRIM_ROOT)/flow/common.mk

# Word clock root buffer in scrim_tx
export VERILOG_DEFINES = -D SCRIM_ASAP7_CELLS

# Floorplan and placement
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.72

# M6 and M7 carried almost no signal wire, and every layer left out makes each
# detailed routing pass cheaper
export MAX_ROUTING_LAYER = M5

# One free site beside every cell, because pin access on abutting ASAP7 cells
# costs minutes of CPU in global and again in detailed routing
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing-driven global placement aborts in OpenSTA's required-time search once
# the word clock is a generated clock, so placement is driven by wire length
export GPL_TIMING_DRIVEN = 0

# Hooks
export PRE_CTS_TCL           = $(DESIGN_HOME)/$(DESIGN_DIR)/pre_cts.tcl
export FASTROUTE_TCL         = $(DESIGN_HOME)/$(DESIGN_DIR)/fastroute.tcl
