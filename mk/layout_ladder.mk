# LAYOUT OF THE REFERENCE LADDER
# Run after make layout, whose rule empties build/layout first.
LADDER_GDS := $(BUILD)/layout/ref_ladder.gds

.PHONY: layout-ladder
layout-ladder: $(LADDER_GDS)
$(LADDER_GDS): layout/ref_ladder.tcl $(BUILD)/xschem/ref_ladder.spice
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/ref_ladder.tcl </dev/null \
		>$(BUILD)/magic_ladder.log 2>&1 || { tail -30 $(BUILD)/magic_ladder.log; echo "magic failed"; exit 1; }
	@test -s $@ || { tail -30 $(BUILD)/magic_ladder.log; echo "no layout for ref_ladder"; exit 1; }
