# TX die: word clock divider, registers, sequence, generators and 16:8 stages
export DESIGN_DIR      = tx
export DESIGN_NAME     = scrim_tx
export DESIGN_NICKNAME = scrim_tx
include $(SCRIM_ROOT)/flow/common.mk
