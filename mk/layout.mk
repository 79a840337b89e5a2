# LAYOUT OF THE CORE
# Magic draws the transconductor, both capacitor arrays and lpf_core from the
# sizes in the leaf netlists, so a sizing change moves layout and schematic together.
LAYOUT := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_CELLS := lpf_core transconductor integrator_c1 integrator_c2 integrator_crep
LAYOUT_GDS := $(patsubst %,$(LAYOUT)/%.gds,$(LAYOUT_CELLS))
LAYOUT_SOURCES := $(BUILD)/xschem/transconductor.spice $(BUILD)/xschem/integrator_c1.spice \
	$(BUILD)/xschem/integrator_c2.spice $(BUILD)/xschem/integrator_crep.spice

.PHONY: layout extracted layout-png
layout: $(LAYOUT)/.done
$(LAYOUT)/.done: layout/lpf_core.tcl $(LAYOUT_SOURCES)
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lpf_core.tcl </dev/null >$(BUILD)/magic.log 2>&1 \
		|| { tail -30 $(BUILD)/magic.log; echo "magic failed"; exit 1; }
	@for cell in $(LAYOUT_CELLS); do test -s $(LAYOUT)/$$cell.gds || { tail -30 $(BUILD)/magic.log; \
		echo "no layout for $$cell"; exit 1; }; done
	touch $@

# EXTRACTED NETLISTS FOR SIMULATION
# signoff extracts each finger as a device; the merged copies keep one device
# of summed width for each group of parallel fingers, so calibrate stays short.
MERGED := $(BUILD)/extracted/merged
extracted: $(MERGED)/.done
$(MERGED)/.done: $(LAYOUT)/.done layout/merge_fingers.py
	signoff extract layout/extract.toml lpf_core transconductor >$(BUILD)/extract.log 2>&1 \
		|| { tail -30 $(BUILD)/extract.log; echo "extraction failed"; exit 1; }
	mkdir -p $(MERGED)
	python3 layout/merge_fingers.py $(BUILD)/extracted/lpf_core.spice $(MERGED)/lpf_core.spice
	python3 layout/merge_fingers.py $(BUILD)/extracted/transconductor.spice $(MERGED)/transconductor.spice
	touch $@

# the picture of the core in the datasheet, from the last layout build
layout-png: $(LAYOUT)/.done
	$(PYTHON_EXE) layout/render.py $(LAYOUT)/lpf_core.gds doc/layout.png --cell lpf_core
