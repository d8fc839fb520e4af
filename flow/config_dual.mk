# one-channel settings and shared hooks
# DESIGN_DIR is set only after this file is read, so the path comes from the file itself.
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME = calibrator_dual
export DESIGN_NICKNAME = calibrator_dual

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/calibrator.sv $(DESIGN_DIR)/../rtl/calibrator_dual.sv
export SDC_FILE = $(DESIGN_DIR)/constraint_dual.sdc
export CALIBRATOR_SDC = $(DESIGN_DIR)/constraint_dual.sdc
