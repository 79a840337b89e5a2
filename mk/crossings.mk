# CROSSINGS AND MISMATCH
# Neither configuration is in signoff/, so CI runs neither. Each calibrate run takes
# about 11 minutes on one core with the core extracted, and -j 3 keeps to three cores.
CROSSINGS := ss_1v98_hot_high,ff_1v62_cold_low,ss_1v62_cold_low,ff_1v62_hot_high
SAMPLES ?= 30
JOBS ?= 3

.PHONY: crossings mismatch

# each block's shortest bench and the whole calibration at the four crossings
crossings: all
	signoff sim benches/crossings.toml alpha cmfb idd startup noise calibrate --corner $(CROSSINGS) -j 3 --out $(BUILD)/crossings

# calibrate at tt over fixed-seed mismatch samples (make mismatch SAMPLES=2 for a quick check,
# JOBS=8 where nothing else runs)
mismatch: all
	signoff sim signoff/larkgm.toml calibrate --corner tt --samples $(SAMPLES) -j $(JOBS) --out $(BUILD)/mismatch
	python3 -m measure.spread $(BUILD)/mismatch/spec/calibrate
