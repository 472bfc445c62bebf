# RX die: sequencer, registers and watchdog around sixteen rx_wire tiles
export DESIGN_DIR        = rx
export DESIGN_NAME       = scrim_rx
export DESIGN_NICKNAME   = scrim_rx
export BLOCKS            = rx_wire
export SYNTH_BLACKBOXES  = rx_wire
include $(SCRIM_ROOT)/flow/common.mk

# Two rows of eight tiles with the common part in a channel between them (tiles.tcl)
export DIE_AREA            = 0 0 221.4 111.24
export CORE_AREA           = 2.16 2.16 219.24 109.08
export MACRO_PLACEMENT_TCL = $(DESIGN_HOME)/rx/tiles.tcl
export IO_CONSTRAINTS      = $(DESIGN_HOME)/rx/pins.tcl

# Die ports reach the tiles' edge pins straight, so they get no buffers of their own.
export DONT_BUFFER_PORTS = 1

# Hold is repaired on global routes, and detailed routing moved it by 3 ps at the register bus.
export HOLD_SLACK_MARGIN = 15

# The flow writes the tile's Liberty in one session with every scene loaded, and the fast view
# then carries the slow scene's delays (a clock to output of 359 ps against 177 ps with the fast
# scene alone). We write the fast view again in a session of its own before the die is
# synthesized, so the die's fast scene reads the tile's own fast delays.
ifneq ($(BLOCKS),)
TILE_RESULTS = $(or $(WORK_HOME),.)/results/$(PLATFORM)/$(DESIGN_NICKNAME)_rx_wire/$(or $(FLOW_VARIANT),base)
TILE_LOGS    = $(or $(WORK_HOME),.)/logs/$(PLATFORM)/$(DESIGN_NICKNAME)_rx_wire/$(or $(FLOW_VARIANT),base)

$(TILE_LOGS)/fast_view.log: $(TILE_RESULTS)/rx_wire_typ.lib
	TILE_RESULTS=$(TILE_RESULTS) FAST_LIB_FILES="$(BC_NLDM_LIB_FILES)" \
	  $(TIME_CMD) $(OPENROAD_CMD) $(SCRIM_ROOT)/flow/rx/rx_wire/fast_view.tcl 2>&1 | tee $@.tmp
	mv $@.tmp $@

$(or $(WORK_HOME),.)/results/$(PLATFORM)/$(DESIGN_NICKNAME)/$(or $(FLOW_VARIANT),base)/1_1_yosys_canonicalize.rtlil: \
  $(TILE_LOGS)/fast_view.log
endif

# One free site beside every cell, for pin access in the channel
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Hooks
export FASTROUTE_TCL = $(DESIGN_HOME)/rx/fastroute.tcl
