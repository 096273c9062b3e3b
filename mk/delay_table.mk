# ==============================================================================
# delay_table.mk: model delay table against the full dly sweep
# ==============================================================================

DELAY_TABLE_CONFIG ?= signoff/lane.toml
DELAY_TABLE_DIR    := build/delay_table

# The top Makefile sets CORNER to tt, so ss is taken unless CORNER is given
DELAY_TABLE_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

.PHONY: delay-table-check

# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

delay-table-check:
	mkdir -p $(DELAY_TABLE_DIR)
	nice -n 5 $(SIGNOFF) sim $(DELAY_TABLE_CONFIG) delay_table_check --corner $(DELAY_TABLE_CORNER) \
	    --out $(DELAY_TABLE_DIR)/$(DELAY_TABLE_CORNER) > $(DELAY_TABLE_DIR)/check.$(DELAY_TABLE_CORNER).txt; \
	status=$$?; cat $(DELAY_TABLE_DIR)/check.$(DELAY_TABLE_CORNER).txt; \
	exit $$status
