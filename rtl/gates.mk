BUILD ?= build
YOSYS ?= yosys
GATES_DIR := $(BUILD)/gates

.PHONY: gates
gates: $(GATES_DIR)/tdc_control.spice

# abc stalls when TERM is unset and TMPDIR is a long path
$(GATES_DIR)/tdc_control.spice: rtl/synth.tcl rtl/tdc_control.sv
	@mkdir -p $(@D)
	GATES_DIR=$(GATES_DIR) TMPDIR=/tmp TERM=dumb $(YOSYS) -q -l $(GATES_DIR)/yosys.log -c rtl/synth.tcl
	@awk '$$NF == "cells" { print "tdc_control_gates: " $$1 " cells" }' $(GATES_DIR)/stat.txt
