# BEHAVIOURAL VIEW
# The view's own testbench in Icarus and a Verilator lint of the view. A
# failed check ends vvp through $fatal, and the summary line is required too,
# so a bench that stops early never passes.
VIEW := $(BUILD)/view
VIEW_BENCH ?= views/larkgm_tb.sv
VIEW_SOURCES ?= views/larkgm.sv rtl/cal_search.sv

.PHONY: view
view:
	@mkdir -p $(VIEW)
	verilator --lint-only --top-module larkgm $(VIEW_SOURCES)
	iverilog -g2012 -o $(VIEW)/larkgm_tb.vvp $(VIEW_BENCH) $(VIEW_SOURCES)
	vvp -n $(VIEW)/larkgm_tb.vvp >$(VIEW)/larkgm_tb.log 2>&1; status=$$?; cat $(VIEW)/larkgm_tb.log; \
		test $$status -eq 0 && grep -q '^failures = 0$$' $(VIEW)/larkgm_tb.log
