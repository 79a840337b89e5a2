# LAYOUT OF THE CMFB AND BIAS CELLS
# Magic draws both from their leaf netlists. The core's layout rule empties
# build/layout first, so this runs after it.
CMFB_CELLS := cmfb bias

.PHONY: layout-cmfb
layout-cmfb: $(BUILD)/xschem/cmfb.spice $(BUILD)/xschem/bias.spice | $(LAYOUT)/.done
	rm -rf $(BUILD)/layout_cmfb $(patsubst %,$(LAYOUT)/%.gds,$(CMFB_CELLS))
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cmfb_bias.tcl </dev/null >$(BUILD)/magic_cmfb.log 2>&1 \
		|| { tail -30 $(BUILD)/magic_cmfb.log; echo "magic failed"; exit 1; }
	@for cell in $(CMFB_CELLS); do test -s $(LAYOUT)/$$cell.gds || { tail -30 $(BUILD)/magic_cmfb.log; \
		echo "no layout for $$cell"; exit 1; }; done
