# ==============================================================================
# model_runs.mk: shortened model block runs against their full forms
# ==============================================================================

MODEL_CHECK_CONFIG ?= signoff/lane.toml
MODEL_CHECK_DIR    := build/model_runs

# The top Makefile sets CORNER to tt, so ss is taken unless CORNER is given
MODEL_CHECK_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

.PHONY: model-runs-check

# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

model-runs-check: build
	mkdir -p $(MODEL_CHECK_DIR)
	nice -n 5 $(SIGNOFF) sim $(MODEL_CHECK_CONFIG) model_runs_check --corner $(MODEL_CHECK_CORNER) \
	    --out $(MODEL_CHECK_DIR)/$(MODEL_CHECK_CORNER) > $(MODEL_CHECK_DIR)/check.$(MODEL_CHECK_CORNER).txt 2>&1; \
	status=$$?; \
	cat $(MODEL_CHECK_DIR)/$(MODEL_CHECK_CORNER)/spec/model_runs_check/$(MODEL_CHECK_CORNER)/differences.txt \
	    $(MODEL_CHECK_DIR)/check.$(MODEL_CHECK_CORNER).txt; \
	exit $$status
