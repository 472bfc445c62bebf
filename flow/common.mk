# Settings shared by every Scrim design in the stock flow
export PLATFORM           = asap7
export DESIGN_HOME        = $(SCRIM_ROOT)/flow
export SYNTH_HDL_FRONTEND = slang
export CORNER             = WC

export VERILOG_FILES = $(SCRIM_ROOT)/rtl/scrim_pkg.sv \
  $(filter-out $(SCRIM_ROOT)/rtl/scrim_pkg.sv,$(sort $(wildcard $(SCRIM_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(DESIGN_HOME)/$(DESIGN_DIR)/constraint.sdc
