# VERILOG-A MODEL
MODEL_OSDI := $(BUILD)/model/transconductor.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/transconductor.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@ >$(BUILD)/model/openvaf.log 2>&1 || { cat $(BUILD)/model/openvaf.log; exit 1; }
