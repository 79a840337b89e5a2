# HARD MACRO
# larkgm drawn whole: the leaves, the routed logic and the top wiring, its
# LEF abstract, and the schematic that LVS compares it with. That schematic
# is spice/larkgm.spice itself, with the routed gate-level cal_logic in
# place of the co-simulation level and every lower level's subckt beside it.
MACRO := $(BUILD)/macro
MACRO_LEVELS := spice/lpf_core.spice spice/filter.spice spice/calibrator.spice

.PHONY: macro macro-bench macro-corners
macro: $(LAYOUT)/larkgm.gds $(MACRO)/larkgm.spice

$(LAYOUT)/larkgm.gds $(MACRO)/larkgm.lef: layout/larkgm.tcl layout/shapes.tcl $(LAYOUT)/.done $(LAYOUT)/cal_logic.gds
	mkdir -p $(MACRO)
	$(MAGIC) layout/larkgm.tcl </dev/null >$(BUILD)/magic_macro.log 2>&1 || { tail -30 $(BUILD)/magic_macro.log; echo "magic failed"; exit 1; }
	@test -s $(LAYOUT)/larkgm.gds || { tail -30 $(BUILD)/magic_macro.log; echo "no layout for larkgm"; exit 1; }
	@test -s $(MACRO)/larkgm.lef || { tail -30 $(BUILD)/magic_macro.log; echo "no LEF for larkgm"; exit 1; }

$(MACRO)/larkgm.spice: $(NETLISTS) $(MACRO_LEVELS) spice/larkgm.spice $(BUILD)/logic/cal_logic.spice
	mkdir -p $(MACRO)
	{ echo "* larkgm macro schematic, written by make (mk/macro.mk) from the leaf netlists,"; \
	  echo "* the SPICE levels and the routed cal_logic"; \
	  cat $(NETLISTS) $(MACRO_LEVELS) $(BUILD)/logic/cal_logic.spice; \
	  grep -v '^\.include' spice/larkgm.spice; } >$@

# the flat extraction that the macro bench simulates, parallel fingers merged
.PHONY: macro-extracted
macro-extracted: $(MERGED)/larkgm.spice
$(MERGED)/larkgm.spice: $(LAYOUT)/larkgm.gds $(MACRO)/larkgm.spice layout/merge_devices.py
	signoff extract layout/extract.toml larkgm >$(BUILD)/extract_macro.log 2>&1 \
		|| { tail -30 $(BUILD)/extract_macro.log; echo "extraction failed"; exit 1; }
	mkdir -p $(MERGED)
	python3 layout/merge_devices.py $(BUILD)/extracted/larkgm.spice $@

# The macro bench runs outside CI, at tt and at the two other corners.
macro-bench: macro-extracted
	signoff sim benches/macro.toml macro --corner tt --out $(BUILD)/macro_bench

macro-corners: macro-extracted
	signoff sim benches/macro.toml macro --corner ss_cold,ff_hot -j 2 --out $(BUILD)/macro_corners
