# ==============================================================================
# tables.mk: gm/ID and inverter delay tables
# ==============================================================================

PYTHON          ?= python3
SIGNOFF         ?= signoff
TABLES_CONFIG   ?= signoff/lane.toml
TABLES_CORNERS  := tt ss ff
TABLES_LOGS     := build/tables
TABLES_SCRIPT   := benches/sizing/tables.py

GMID_TABLES     := $(TABLES_CORNERS:%=tables/gmid_%.csv)
INVERTER_TABLES := $(TABLES_CORNERS:%=tables/inv_delay_%.csv)

.PHONY: tables
tables: $(GMID_TABLES) $(INVERTER_TABLES)

# ------------------------------------------------------------------------------
# Run order
# ------------------------------------------------------------------------------

# signoff empties a bench's run folder on every run, so the corners of one bench
# must never overlap. The six runs are chained to keep make -j serial here.
tables/gmid_ss.csv:      | tables/gmid_tt.csv
tables/gmid_ff.csv:      | tables/gmid_ss.csv
tables/inv_delay_tt.csv: | tables/gmid_ff.csv
tables/inv_delay_ss.csv: | tables/inv_delay_tt.csv
tables/inv_delay_ff.csv: | tables/inv_delay_ss.csv

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

define table_run
	@mkdir -p $(TABLES_LOGS)
	@$(SIGNOFF) sim $(TABLES_CONFIG) $(1) --corner $* > $(TABLES_LOGS)/$(1)_$*.log 2>&1; \
	  status=$$?; cat $(TABLES_LOGS)/$(1)_$*.log; exit $$status
	$(PYTHON) $(TABLES_SCRIPT) $(1) $* $(TABLES_LOGS)/$(1)_$*.log $@
endef

tables/gmid_%.csv: benches/sizing/gmid.sp $(TABLES_SCRIPT)
	$(call table_run,gmid)

tables/inv_delay_%.csv: benches/sizing/inv_delay.sp $(TABLES_SCRIPT)
	$(call table_run,invdelay)
