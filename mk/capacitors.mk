# CAPACITORS
# C1, C2 and C_rep from Magic's extraction of each array at the three corners,
# for the datasheet's capacitor table. Not run by CI.
.PHONY: capacitors
capacitors: all
	signoff sim benches/capacitors.toml capacitors --corner tt,ss_cold,ff_hot -j 3 --out $(BUILD)/capacitors
