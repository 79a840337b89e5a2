# LAYOUT
# One Magic script draws each family of cells from the sizes in its leaf
# netlists, so a sizing change moves layout and schematic together. Each
# script works in its own folder and writes its GDS into build/layout.
LAYOUT := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
FAMILIES := core cmfb ladder strongarm calibrator
FAMILY_SCRIPT_core := lpf_core
FAMILY_SCRIPT_cmfb := cmfb_bias
FAMILY_SCRIPT_ladder := ref_ladder
FAMILY_SCRIPT_strongarm := strongarm
FAMILY_SCRIPT_calibrator := calibrator
FAMILY_CELLS_core := lpf_core transconductor integrator_c1 integrator_c2 integrator_crep
FAMILY_CELLS_cmfb := cmfb bias
FAMILY_CELLS_ladder := ref_ladder
FAMILY_CELLS_strongarm := strongarm switch_tg
FAMILY_CELLS_calibrator := calibrator
# The calibrator places the other families' cells from their GDS and is not
# extracted on its own: the macro's flat extraction covers it.
DRAWN := $(foreach family,$(filter-out calibrator,$(FAMILIES)),$(FAMILY_CELLS_$(family)))

.PHONY: layout extracted layout-png
layout: $(LAYOUT)/.done
$(LAYOUT)/.done: $(patsubst %,$(LAYOUT)/.%.done,$(FAMILIES))
	touch $@

# Magic exits 0 when a Tcl error stops the script, so every GDS is checked.
.SECONDEXPANSION:
$(LAYOUT)/.%.done: layout/$$(FAMILY_SCRIPT_$$*).tcl layout/shapes.tcl layout/netlist.tcl $$(addprefix $(BUILD)/xschem/,$$(addsuffix .spice,$$(filter-out lpf_core calibrator,$$(FAMILY_CELLS_$$*))))
	mkdir -p $(LAYOUT)
	rm -f $(patsubst %,$(LAYOUT)/%.gds,$(FAMILY_CELLS_$*))
	$(MAGIC) $< </dev/null >$(BUILD)/magic_$*.log 2>&1 || { tail -30 $(BUILD)/magic_$*.log; echo "magic failed"; exit 1; }
	@for cell in $(FAMILY_CELLS_$*); do test -s $(LAYOUT)/$$cell.gds || { tail -30 $(BUILD)/magic_$*.log; \
		echo "no layout for $$cell"; exit 1; }; done
	touch $@
$(LAYOUT)/.calibrator.done: spice/calibrator.spice $(patsubst %,$(LAYOUT)/.%.done,$(filter-out calibrator,$(FAMILIES)))

# EXTRACTED NETLISTS FOR SIMULATION
# signoff extracts each finger as a device; the merged copies keep one device
# of summed width for each group of parallel fingers, so calibrate stays short.
# Series resistor segments stay as drawn: joining them saved 1.6 percent of a
# calibrate run, and signoff refuses a netlist whose merged segments carry the
# dropped contact heads as length (make merge-check).
MERGED := $(BUILD)/extracted/merged
extracted: $(MERGED)/.done
$(MERGED)/.done: $(LAYOUT)/.done layout/merge_devices.py
	signoff extract layout/extract.toml $(DRAWN) >$(BUILD)/extract.log 2>&1 \
		|| { tail -30 $(BUILD)/extract.log; echo "extraction failed"; exit 1; }
	mkdir -p $(MERGED)
	for cell in $(DRAWN); do \
		python3 layout/merge_devices.py $(BUILD)/extracted/$$cell.spice $(MERGED)/$$cell.spice || exit 1; \
	done
	touch $@

# MERGE CHECK
# Gm at codes 0, 13 and 31 and alpha of the transconductor at the three
# corners, on three netlists: series segments and fingers merged, fingers
# merged (what the configurations simulate), and Magic's own extraction. The
# series merge is held to 0.2 percent of Gm and 0.02 points of alpha against
# the fingers alone. The degeneration resistor carries up to 0.28 V at a
# 300 mV input, so it is kept as 20 merged segments of at most 14 mV each.
.PHONY: merge-check
MERGE_CHECK := $(BUILD)/merge_check
merge-check: all
	mkdir -p $(MERGE_CHECK)
	python3 layout/merge_devices.py --series --chunk 'sp,sn=20' $(BUILD)/extracted/transconductor.spice \
		$(MERGE_CHECK)/transconductor_series.spice
	signoff sim benches/merge_check.toml alpha --corner tt,ss_cold,ff_hot -j 3 --out $(MERGE_CHECK)/series
	signoff sim benches/merge_check.toml alpha --corner tt,ss_cold,ff_hot -j 3 \
		-D transconductor=$(MERGED)/transconductor.spice --out $(MERGE_CHECK)/fingers
	signoff sim benches/merge_check.toml alpha --corner tt,ss_cold,ff_hot -j 3 \
		-D transconductor=$(BUILD)/extracted/transconductor.spice --out $(MERGE_CHECK)/magic
	python3 -m measure.merge_check $(MERGE_CHECK)/fingers/spec/alpha $(MERGE_CHECK)/magic/spec/alpha --no-limits \
		>$(MERGE_CHECK)/fingers.md || { cat $(MERGE_CHECK)/fingers.md; exit 1; }
	python3 -m measure.merge_check $(MERGE_CHECK)/series/spec/alpha $(MERGE_CHECK)/fingers/spec/alpha \
		>$(MERGE_CHECK)/series.md; status=$$?; cat $(MERGE_CHECK)/fingers.md $(MERGE_CHECK)/series.md; exit $$status

# the pictures of the macro, the core and the calibrator in the datasheet, from the last layout build
layout-png: $(LAYOUT)/.done $(LAYOUT)/larkgm.gds
	$(PYTHON_EXE) layout/render.py doc/macro.png $(LAYOUT)/larkgm.gds --cell larkgm --width 1000
	$(PYTHON_EXE) layout/render.py doc/layout.png $(LAYOUT)/lpf_core.gds --cell lpf_core --width 1200
	$(PYTHON_EXE) layout/render.py doc/layout_calibrator.png $(LAYOUT)/calibrator.gds --cell calibrator --width 1200
