# ==============================================================================
# startup.mk: read strobe start-up after a code change and enable
# ==============================================================================

STARTUP_CONFIG ?= signoff/lane.toml
STARTUP_DIR    := build/startup

.PHONY: dly-code dqs-start

# ------------------------------------------------------------------------------
# Coarse code steps with en low, ss and ff
# ------------------------------------------------------------------------------

# About ten CPU minutes a corner at ss.
dly-code:
	mkdir -p $(STARTUP_DIR)
	for corner in ss ff; do \
	    $(SIGNOFF) sim $(STARTUP_CONFIG) dly_code --corner $$corner --out $(STARTUP_DIR)/dly_code_$$corner \
	        > $(STARTUP_DIR)/dly_code.$$corner.txt; \
	    status=$$?; cat $(STARTUP_DIR)/dly_code.$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ------------------------------------------------------------------------------
# First strobe edge after the read preamble, every corner
# ------------------------------------------------------------------------------

dqs-start:
	mkdir -p $(STARTUP_DIR)
	for corner in ss ff tt; do \
	    $(SIGNOFF) sim $(STARTUP_CONFIG) dqs_rx_start --corner $$corner --out $(STARTUP_DIR)/dqs_start_$$corner \
	        > $(STARTUP_DIR)/dqs_start.$$corner.txt; \
	    status=$$?; cat $(STARTUP_DIR)/dqs_start.$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
