# RX die: sequencer, registers and watchdog around sixteen rx_wire tiles
export DESIGN_DIR        = rx
export DESIGN_NAME       = scrim_rx
export DESIGN_NICKNAME   = scrim_rx
export SYNTH_BLACKBOXES  = rx_wire
include $(SCRIM_ROOT)/flow/common.mk
