# LAYOUT OF THE COMPARATOR AND THE SWITCH
# Run after make layout, whose rule empties build/layout first.
STRONGARM_CELLS := strongarm switch_tg

.PHONY: layout-strongarm
layout-strongarm: $(BUILD)/xschem/strongarm.spice $(BUILD)/xschem/switch_tg.spice
	mkdir -p $(BUILD)/layout
	rm -f $(patsubst %,$(BUILD)/layout/%.gds,$(STRONGARM_CELLS))
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/strongarm.tcl \
		</dev/null >$(BUILD)/magic_strongarm.log 2>&1 \
		|| { tail -30 $(BUILD)/magic_strongarm.log; echo "magic failed"; exit 1; }
	@for cell in $(STRONGARM_CELLS); do test -s $(BUILD)/layout/$$cell.gds || { tail -30 $(BUILD)/magic_strongarm.log; \
		echo "no layout for $$cell"; exit 1; }; done
