# Real-number model: compile, then convert every code centre of the ideal die

MODEL_SOURCES := model/miyo_analog.sv model/miyo_model.sv model/tb_model.sv rtl/adc_timing.sv rtl/adc_encoder.sv

.PHONY: model model-check

model: $(BUILD)/model/model.vvp

$(BUILD)/model/model.vvp: $(MODEL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

model-check: setup $(BUILD)/model/model.vvp
	python3 -m pytest -q tests/test_model.py -k ideal
