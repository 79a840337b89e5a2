# MODE CHANGE
# benches/mode_change.toml is not in signoff/, so CI does not run it.
.PHONY: mode-change

# calibrate at tt in ECG mode, raise eeg, and calibrate again to the second done
mode-change: all
	signoff sim benches/mode_change.toml mode_change --corner tt --out $(BUILD)/mode_change
