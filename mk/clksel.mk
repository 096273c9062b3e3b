# ==============================================================================
# clksel.mk: DQS clock select and 1 Gb/s strobe code
# ==============================================================================

CLKSEL_CONFIG ?= signoff/lane.toml
CLKSEL_DIR    := build/clksel

.PHONY: clock-select

# ------------------------------------------------------------------------------
# One corner at a time
# ------------------------------------------------------------------------------

clock-select:
	mkdir -p $(CLKSEL_DIR)
	for corner in tt ss ff; do \
	    $(SIGNOFF) sim $(CLKSEL_CONFIG) clksel --corner $$corner --out $(CLKSEL_DIR)/$$corner \
	        > $(CLKSEL_DIR)/clksel.$$corner.txt; \
	    status=$$?; cat $(CLKSEL_DIR)/clksel.$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
