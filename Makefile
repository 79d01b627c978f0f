PYTHON ?= /usr/bin/python3
BUILD := build
export PDK ?= ihp-sg13g2

.PHONY: all test unit logic cosim wide_space flow logic_wiring signoff convert crossings settling offset_stress model_phases model_mismatch drift_extracted drift_mismatch drawn_conversion gds layout plots clean
all: rtl gates

include rtl/rules.mk
include rtl/gates.mk

# tests: measurement code, logic, logic in ngspice, the kit's wide-metal space, then every sign-off configuration
test: all unit logic cosim wide_space signoff

unit:
	$(PYTHON) -m pytest -q tests

logic: $(BUILD)/rtl/tdc_control_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/logic.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/logic.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/logic.log

# the kit's .spiceinit loads the device models; ngspice reads it from the run folder
cosim: $(BUILD)/rtl/tdc_control.vvp
	mkdir -p $(BUILD)/cosim
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice -b ../../benches/logic_cosim.sp > logic_cosim.log 2>&1 || { tail -20 logic_cosim.log; exit 1; }
	grep 'logic_cosim:' $(BUILD)/cosim/logic_cosim.log
	grep -q '^logic_cosim: pass$$' $(BUILD)/cosim/logic_cosim.log

# the logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	flow/run.sh

# the supply bench's copy of the routed logic and its wiring, from a new run of the flow
logic_wiring: flow
	$(PYTHON) flow/routed_logic.py

# The two configurations run side by side; the channel's log follows the core's. The core's
# three faults run last, sharing its jobs: at nine jobs each has three, so the stretch fault's
# three corners run at once (at the default eight they ran two and then one, 17 minutes at the end).
signoff: all layout
	signoff run signoff/channel.toml > $(BUILD)/signoff_channel.log 2>&1 & channel=$$!; \
	signoff run -j 9 signoff/tdc.toml; core=$$?; \
	wait $$channel; status=$$?; cat $(BUILD)/signoff_channel.log; \
	[ $$core -eq 0 ] && [ $$status -eq 0 ]

# production trim and the conversions of the whole macro at typical, with their codes
convert: all
	signoff sim signoff/tdc.toml conversion --corner tt

# bias, ramp source, channel and comparator noise at the crossings of the corners, outside ci
crossings:
	signoff run -j 2 records/crossings.toml

# calibration at power-up and again after a power-down, outside ci
settling: all
	signoff run -j 3 records/settling.toml

# conversion bench at ss_cold with a 3 sigma comparator offset, in a patched copy, outside ci
offset_stress:
	rm -rf $(BUILD)/offset_stress
	mkdir -p $(BUILD)/offset_stress
	rsync -a --exclude /build --exclude /.git ./ $(BUILD)/offset_stress/
	cd $(BUILD)/offset_stress && patch -p1 < records/offset_stress.patch
	$(MAKE) -C $(BUILD)/offset_stress all
	cd $(BUILD)/offset_stress && signoff sim signoff/tdc.toml conversion --corner ss_cold

# the model at tt on 37.3 ns over 1000 start phases and on the range, with comparator noise from the noise bench, outside ci
model_phases:
	signoff sim -j 2 signoff/tdc.toml model noise --corner tt --out $(BUILD)/records/model_tt
	mkdir -p $(BUILD)/records/phases
	$(PYTHON) records/model_records.py phases --out $(BUILD)/records/phases \
		--parameters $(BUILD)/records/model_tt/spec/model/tt/corner_parameters.sv \
		--noise $(BUILD)/records/model_tt/spec/noise/tt/run.log > $(BUILD)/records/phases.log \
		|| { cat $(BUILD)/records/phases.log; exit 1; }
	cat $(BUILD)/records/phases.log

# production trim of the model on 100 mismatch samples of both channels at tt, outside ci
# a failed sample fails the summary, which still reads the others
model_mismatch:
	-signoff sim -j 3 records/model_mismatch.toml mismatch --corner tt --out $(BUILD)/records/model_mismatch
	$(PYTHON) records/model_records.py mismatch --run $(BUILD)/records/model_mismatch

# drift bench over 8 mismatch samples at each corner, schematic with the channel's wiring, outside ci
drift_mismatch: all
	signoff sim -j 3 records/drift_mismatch.toml drift --out $(BUILD)/records/drift_mismatch

# drift of the extracted channel at the three corners, the bench of signoff/channel.toml alone
drift_extracted: gds
	signoff sim -j 3 signoff/channel.toml drift

# production trim and conversions of the whole macro with both channels drawn (extracted), at the three corners, outside ci
drawn_conversion: all gds
	signoff run -j 3 records/drawn.toml

# the drawn channel, from the kit's PCells and standard cells, and its picture
gds:
	$(PYTHON_EXE) layout/tdc_channel.py
	$(PYTHON_EXE) doc/plot_layout.py

# the kit's space beside metal wider than 10 um (M1.f, Mn.f), which its KLayout deck as installed does not report
wide_space: gds
	$(PYTHON_EXE) layout/wide_space.py

# the drawn channel and the schematic's copy of its extracted wiring
layout: gds
	$(PYTHON) layout/channel_wiring.py

# datasheet figures in doc/ from the build folder of a finished sign-off run, as in make plots RUN=build
plots:
	$(PYTHON) doc/plots.py $(RUN)

clean:
	rm -rf $(BUILD)
