# ROUTED SEARCH LOGIC
# One run of the flow outside sign-off gives the macro its logic block: the
# GDS with its pins on drawn metal, and the routed netlist as SPICE for LVS.
LOGIC := $(BUILD)/logic
LOGIC_RESULTS := $(LOGIC)/flow/orfs/results/sky130hd/cal_logic/base
KIT_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_SOURCES := rtl/cal_logic.sv rtl/cal_search.sv flow/config.mk flow/cal_logic.sdc flow/run.py \
	$(wildcard flow/*.tcl)

.PHONY: logic
logic: $(BUILD)/layout/cal_logic.gds $(LOGIC)/cal_logic.spice

$(LOGIC)/.flow.done: $(LOGIC_SOURCES)
	mkdir -p $(LOGIC)
	SIGNOFF_DIR=$(abspath $(LOGIC)/flow) python3 flow/run.py --netlist >$(LOGIC)/flow.log 2>&1 \
		|| { tail -30 $(LOGIC)/flow.log; echo "flow failed"; exit 1; }
	touch $@

$(BUILD)/layout/cal_logic.gds: $(LOGIC)/.flow.done flow/pin_metal.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) flow/pin_metal.py $(LOGIC_RESULTS)/6_final.gds $@ --cell cal_logic >$(LOGIC)/pins.txt

$(LOGIC)/cal_logic.spice: $(LOGIC)/.flow.done flow/verilog_spice.py spice/cal_logic.spice
	python3 flow/verilog_spice.py $(LOGIC_RESULTS)/6_final_power.v $@ --kit $(KIT_SPICE) --reference spice/cal_logic.spice
