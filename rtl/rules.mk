RTL_SOURCES := rtl/tdc_control.sv
IVERILOG ?= iverilog

.PHONY: rtl test-logic test-cosim
rtl: $(BUILD)/rtl/tdc_control.vvp

$(BUILD)/rtl/tdc_control.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL_SOURCES)

$(BUILD)/rtl/tdc_control_tb.vvp: $(RTL_SOURCES) tests/rtl/tdc_control_tb.sv model/tdc_model.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s tdc_control_tb $^
