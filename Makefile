# larkgm build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := transconductor cmfb bias integrator_c1 integrator_c2 integrator_crep strongarm switch_tg ref_ladder
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all help netlists venv test calibrate signoff corners comparator plots model-plots noise-density clean
all: netlists cosim model layout extracted logic macro

help:
	@echo "make all         leaf netlists, the co-simulation library, the Verilog-A model, every layout and its merged extraction, the routed logic, the macro"
	@echo "make layout      Magic draws every analog cell into build/layout, one script a family of cells"
	@echo "make extracted   signoff extract of every drawn cell, parallel fingers merged"
	@echo "make logic       the routed search logic for the macro: build/layout/cal_logic.gds and build/logic/cal_logic.spice"
	@echo "make macro       the hard macro: build/layout/larkgm.gds, its LEF abstract and its LVS schematic in build/macro"
	@echo "make macro-extracted  the macro's flat extraction with parallel fingers merged"
	@echo "make macro-bench calibration, cutoff and clock spur of the flat macro at tt (about 35 minutes)"
	@echo "make macro-corners  the same bench at ss_cold and ff_hot"
	@echo "make merge-check transconductor Gm and alpha with series segments merged, against Magic's own extraction"
	@echo "make calibrate   whole-circuit calibration at tt (the main job)"
	@echo "make test        measurement-script and search-logic tests"
	@echo "make view        the behavioural view's testbench in Icarus and its Verilator lint"
	@echo "make signoff     signoff run on each configuration in signoff/, as CI does"
	@echo "make corners     whole-circuit calibration in both modes at the three corners, for the datasheet plots"
	@echo "make comparator  StrongARM offset over 30 mismatch samples at the three corners, strongarm extracted"
	@echo "make crossings   shortest benches, the EEG noise and calibrate at the four crossing corners"
	@echo "make mismatch    calibrate over 30 fixed-seed mismatch samples at CORNERS (default tt)"
	@echo "make drift       calibrate at the three corners, then the held code's cutoff over temperature and supply"
	@echo "make mode-change calibrate at tt in ECG mode, raise eeg, and calibrate again in EEG mode"
	@echo "make sweep       cutoff and passband gain at all 32 codes in both modes, model against transistors"
	@echo "make ecg         10 s ECG-like record in ECG mode and EEG-like record in EEG mode, through the model"
	@echo "make capacitors  C1, C2 and C_rep read from their extractions at the three corners"
	@echo "make plots       datasheet plots from the last make corners"
	@echo "make noise-density  output noise density at the three corners"
	@echo "make model-plots doc/code_sweep.png, doc/ecg.png and doc/noise.png from make sweep, ecg and noise-density"
	@echo "make layout-png  doc/layout.png and doc/layout_calibrator.png from the last layout build"
	@echo "make clean       remove build/"

# PYTHON
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest numpy
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# whole-circuit calibration at the typical corner, logic in co-simulation
calibrate: all
	signoff sim signoff/larkgm.toml calibrate --corner tt

signoff: all
	signoff run signoff/lpf_core.toml
	signoff run signoff/larkgm.toml

corners: all
	signoff sim signoff/larkgm.toml calibrate calibrate_eeg --corner tt,ss_cold,ff_hot -j 6 --out $(BUILD)/corners

# the comparator's row in signoff/lpf_core.toml is at tt; this runs all three corners outside CI
comparator: all
	signoff sim benches/strongarm_offset.toml strongarm_offset --corner tt,ss_cold,ff_hot --samples 30 -j 2

# PLOTS
# matplotlib is needed only here, so it is not part of the test venv
PLOT_VENV := $(BUILD)/plotvenv
$(PLOT_VENV)/.done:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib
	touch $@

plots: $(PLOT_VENV)/.done
	$(PLOT_VENV)/bin/python doc/plots.py $(BUILD)/corners/spec/calibrate $(BUILD)/corners/spec/calibrate_eeg doc

# after make sweep, make ecg and make noise-density
model-plots: $(PLOT_VENV)/.done
	$(PLOT_VENV)/bin/python doc/model_plots.py $(BUILD)/sweep/spec/sweep $(BUILD)/ecg/spec/ecg $(BUILD)/noise/spec/noise doc

# output noise density at the three corners, for the datasheet
noise-density: all
	signoff sim signoff/larkgm.toml noise --corner tt,ss_cold,ff_hot -j 3 --out $(BUILD)/noise

# LEAF NETLISTS
netlists: $(NETLISTS)

# undo_type memory keeps parallel xschem runs from tripping over each other
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/xschem $< >$(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/xschem/$*.log; echo "no netlist for $*"; exit 1; }

-include mk/*.mk

clean:
	rm -rf $(BUILD)
