# ==============================================================================
# datasheet.mk
# Datasheet tables and plots from the signoff and model runs
# ==============================================================================

DATASHEET_CONFIG    ?= signoff/twilight_tally.toml
DATASHEET_VALUES    ?= build/signoff/twilight_tally/spec/values.csv
DATASHEET_SPEC      ?= build/signoff/twilight_tally/spec
DATASHEET_MODEL     ?= build/model
DATASHEET_RUN       ?=
DATASHEET_MODEL_RUN ?=

.PHONY: datasheet-generate datasheet-check

# Both labels go into every caption, and the generator refuses an empty one:
#   make datasheet DATASHEET_RUN="signoff run of commit abc1234 (clean-clone CI)" \
#     DATASHEET_MODEL_RUN="make model on commit abc1234"
datasheet-generate:
	python3 -m tally.datasheet --config $(DATASHEET_CONFIG) \
	  --values $(DATASHEET_VALUES) --spec $(DATASHEET_SPEC) --model $(DATASHEET_MODEL) \
	  --run "$(DATASHEET_RUN)" --model-run "$(DATASHEET_MODEL_RUN)" \
	  --rst-dir doc/generated --plot-dir doc/plots

# Renders the datasheet and stops at the first docutils warning
datasheet-check:
	mkdir -p build/datasheet
	python3 -m docutils --halt=warning doc/datasheet.rst build/datasheet/datasheet.html
