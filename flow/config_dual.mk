# one-channel settings and shared hooks
# DESIGN_DIR is set only after this file is read, so the path comes from the file itself.
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME = calibrator_dual
export DESIGN_NICKNAME = calibrator_dual

# The package comes first, before the modules that import it. Yosys' own
# Verilog reader takes no package import in a module header, so slang reads
# the dual.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/health_limits.sv $(DESIGN_DIR)/../rtl/health_window.sv \
	$(DESIGN_DIR)/../rtl/health_test.sv $(DESIGN_DIR)/../rtl/health_agreement.sv $(DESIGN_DIR)/../rtl/calibrator.sv $(DESIGN_DIR)/../rtl/calibrator_dual.sv
export SDC_FILE = $(DESIGN_DIR)/constraint_dual.sdc
export CALIBRATOR_SDC = $(DESIGN_DIR)/constraint_dual.sdc

# The health test makes the dual logic six times the cells of the two channels.
# The routers' time grows with the congestion, so the cells are spread more
# thinly than one channel's. The area script maps them to less area, and the
# paths keep ample setup slack with it.
export ABC_AREA = 1
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.3
