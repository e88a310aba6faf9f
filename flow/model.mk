# ==============================================================================
# model.mk
# Real-number model builds
# ==============================================================================

MODEL_SOURCE := model/tally_model.sv
MODEL_BUILD  := build/model

.PHONY: model-build

model-build: $(MODEL_BUILD)/run/tally_model_run

$(MODEL_BUILD)/run/tally_model_run: $(MODEL_SOURCE) model/tally_model_run.sv
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing -Wall --top-module tally_model_run -O2 \
	  --Mdir $(MODEL_BUILD)/run -o tally_model_run $^ > $(MODEL_BUILD)/run.log 2>&1 \
	  || { cat $(MODEL_BUILD)/run.log; exit 1; }
