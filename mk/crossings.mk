# CROSSINGS, MISMATCH AND DRIFT
# Neither configuration is in signoff/, so CI runs neither. Each calibrate run takes
# about 11 minutes on one core with the core extracted, and -j 3 keeps to three cores.
CROSSINGS := ss_1v98_hot_high,ff_1v62_cold_low,ss_1v62_cold_low,ff_1v62_hot_high
SAMPLES ?= 30
JOBS ?= 3
CORNERS ?= tt

.PHONY: crossings mismatch drift

# each block's shortest bench, the EEG noise and the whole calibration at the four crossings
crossings: all
	signoff sim benches/crossings.toml alpha cmfb idd startup noise noise_eeg calibrate --corner $(CROSSINGS) -j 3 --out $(BUILD)/crossings

# calibrate over fixed-seed mismatch samples at each of CORNERS (make mismatch SAMPLES=2
# for a quick check, CORNERS=ss_cold for the slow corner, JOBS=8 where nothing else runs)
mismatch: all
	signoff sim signoff/larkgm.toml calibrate --corner $(CORNERS) --samples $(SAMPLES) -j $(JOBS) \
		--out $(BUILD)/mismatch
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
		python3 -m measure.spread $(BUILD)/mismatch/spec/calibrate --corner $$corner || exit 1; \
	done

# calibrate at each corner, then the held code's cutoff at 0, 27 and 70 C and at 1.62 and 1.98 V
drift: all
	signoff sim benches/drift.toml drift --corner tt,ss_cold,ff_hot -j 3 --out $(BUILD)/drift
