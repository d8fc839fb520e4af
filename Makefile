SHELL := /bin/bash
BUILD := build
LAYOUT_GDS := $(BUILD)/gds/multivibrator.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT := $(BUILD)/gds/multivibrator.gds

.PHONY: setup build test signoff check demo demo-circuit dual-circuit health-long render rules crossings trim-study plots flow clean

setup:
	bash tools/setup.sh

build: $(BUILD)/cosim/calibrator_cosim.vvp $(BUILD)/cosim/calibrator_dual_cosim.vvp $(LAYOUT)

$(BUILD)/cosim/calibrator_cosim.vvp: rtl/calibrator.sv rtl/calibrator_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/calibrator.sv rtl/calibrator_cosim.sv

DUAL_SOURCES = rtl/health_limits.sv rtl/health_window.sv rtl/health_test.sv rtl/health_agreement.sv \
	rtl/calibrator.sv rtl/calibrator_dual.sv rtl/calibrator_dual_cosim.sv

$(BUILD)/cosim/calibrator_dual_cosim.vvp: $(DUAL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(DUAL_SOURCES)

$(LAYOUT): layout/multivibrator.py spice/multivibrator.spice
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd netlist=spice/multivibrator.spice -rd gds=$@ -r layout/multivibrator.py

render: doc/multivibrator_layout.png

doc/multivibrator_layout.png: $(LAYOUT) layout/render.py
	klayout -zz -rd gds=$(LAYOUT) -rd png=$@ -r layout/render.py

test: build
	tclsh tests/all.tcl

signoff: build
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

check:
	bash tools/check.sh

# the model bench at tt: trim and record of extracted block 1, fit, then the model in Icarus
demo: build
	@echo "demo: model bench at tt, about 10 minutes on one core (trim and 600-cycle record of block 1, fit, 65,536 bits of the model, two channels through the dual's logic)"
	@signoff sim signoff/tanseed.toml model --corner tt --out $(BUILD)/demo > $(BUILD)/demo.log 2>&1 \
	    || { tail -n 20 $(BUILD)/demo.log; exit 1; }
	@tclsh tools/demo.tcl $(BUILD)/demo/spec/model/tt

# the whole circuit at tt, every analog block as transistors and the calibrator in Icarus
demo-circuit: build
	@echo "demo-circuit: whole circuit at tt, about 20 minutes on one core"
	@signoff sim signoff/tanseed.toml top --corner tt --out $(BUILD)/demo-circuit > $(BUILD)/demo-circuit.log 2>&1 \
	    || { tail -n 20 $(BUILD)/demo-circuit.log; exit 1; }
	@cat $(BUILD)/demo-circuit/spec/top/tt/post.log

# Tanseed Dual's whole circuit on two mismatch samples at tt, outside make check for its
# CPU time (about 190 CPU-minutes); its figures stand in signoff/pending
dual-circuit: build
	@echo "dual-circuit: Tanseed Dual's whole circuit at tt on two mismatch samples, about 100 minutes on two cores"
	signoff run signoff/dual/tanseed_dual.toml -j 2 > $(BUILD)/dual-circuit.log 2>&1; status=$$?; \
	    tail -n 30 $(BUILD)/dual-circuit.log; \
	    for sample in $(BUILD)/signoff/tanseed_dual/spec/dual/tt_sample_*; do cat $$sample/post.log; done; \
	    exit $$status

# The model bench at every corner with the pair at the coupling row's limit over 1,048,576 bits
# through the dual's health test, outside make check for its CPU time
health-long: build
	@for corner in tt slow fast; do \
	    echo "health-long: model bench at $$corner, 1,048,576 bits of the coupled pair"; \
	    TANSEED_HEALTH_BITS=1048576 signoff sim signoff/tanseed.toml model --corner $$corner \
	        --out $(BUILD)/health-long-$$corner > $(BUILD)/health-long-$$corner.log 2>&1 \
	        || { tail -n 20 $(BUILD)/health-long-$$corner.log; exit 1; }; \
	    grep -E '^(bit_|health_|channel_|coupling_k|model_lyapunov|state_noise_uv)' \
	        $(BUILD)/health-long-$$corner/spec/model/$$corner/command.log; \
	    grep -E '^row model_(bit_lag1|health_alarms)' $(BUILD)/health-long-$$corner.log; \
	done

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: build
	tclsh tools/crossings.tcl

# the trim rule's exponent over four disjoint 50-cycle segments at each of its codes, outside CI
trim-study: build
	for corner in tt fast; do \
	    TANSEED_TRIM_SEGMENTS=4 signoff sim signoff/tanseed.toml orbit --corner $$corner --samples 0 \
	        --out $(BUILD)/trim-study-$$corner || exit 1; \
	    cat $(BUILD)/trim-study-$$corner/spec/orbit/$$corner/trim_segments.txt; \
	done

# datasheet plots from the results of a sign-off run
RUN ?= $(BUILD)/signoff/tanseed/spec
RUN_NAME ?= sign-off run in $(RUN)

plots:
	tclsh tools/plots.tcl $(RUN) "$(RUN_NAME)"

# the calibrator and the dual's logic through the stock OpenROAD flow, timed at slow and fast
flow:
	tclsh flow/flow.tcl
	tclsh flow/flow.tcl dual

rules:
	@test -n "$(PYTHON_EXE)" || { echo "rules: PYTHON_EXE is not set"; exit 2; }
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_GDS) multivibrator

clean:
	rm -rf $(BUILD)
