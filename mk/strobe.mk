# ==============================================================================
# strobe.mk: strobe buffer delay and skew at three corners
# ==============================================================================

STROBE_CONFIG ?= signoff/lane.toml
STROBE_DIR    := build/strobe

.PHONY: strobe strobe-mc

# ------------------------------------------------------------------------------
# One corner at a time
# ------------------------------------------------------------------------------

strobe:
	mkdir -p $(STROBE_DIR)
	for corner in tt ss ff; do \
	    $(SIGNOFF) sim $(STROBE_CONFIG) strobe --corner $$corner --out $(STROBE_DIR)/$$corner \
	        > $(STROBE_DIR)/strobe.$$corner.txt; \
	    status=$$?; cat $(STROBE_DIR)/strobe.$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ------------------------------------------------------------------------------
# Mismatch at ss
# ------------------------------------------------------------------------------

strobe-mc:
	mkdir -p $(STROBE_DIR)
	$(SIGNOFF) sim $(STROBE_CONFIG) strobe --corner ss --samples 20 -j $(CORES) --out $(STROBE_DIR)/mc \
	    > $(STROBE_DIR)/strobe.mc.txt; \
	status=$$?; cat $(STROBE_DIR)/strobe.mc.txt; exit $$status
