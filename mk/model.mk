# VERILOG-A MODEL
MODEL_OSDI := $(BUILD)/model/transconductor.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/transconductor.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@ >$(BUILD)/model/openvaf.log 2>&1 || { cat $(BUILD)/model/openvaf.log; exit 1; }

# LONG RECORDS ON THE MODEL
# benches/model_records.toml is not in signoff/, so CI runs neither record.
.PHONY: sweep ecg

# cutoff and passband gain at all 32 codes in both modes, model and transistors, at the three corners
sweep: all
	signoff sim benches/model_records.toml sweep --corner tt,ss_cold,ff_hot -j 3 --out $(BUILD)/sweep

# 10 s ECG-like and EEG-like records through the model at tt, each in its mode
ecg: all
	signoff sim benches/model_records.toml ecg --corner tt --out $(BUILD)/ecg
