# ==============================================================================
# rx.mk: DQS receiver runs through the channel
# ==============================================================================

RX_DIR    := build/rx
RX_CONFIG := $(RX_DIR)/rx.toml
RX_CELLS  := dqs_receiver delay_line

.PHONY: dqs-receiver

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

$(RX_CONFIG): mk/rx.mk
	mkdir -p $(RX_DIR)
	printf '%s\n' \
	    'include = "signoff/lane.limits.toml"' \
	    '[library]' \
	    'cells = [$(foreach cell,$(RX_CELLS),"$(cell)",)]' \
	    'schematic = "cells/{cell}.spice"' \
	    '[[bench]]' \
	    'name = "dqs_rx"' \
	    'deck = "benches/dqs_rx.sp"' > $@

# ------------------------------------------------------------------------------
# Slow and fast corners
# ------------------------------------------------------------------------------

dqs-receiver: $(RX_CONFIG)
	for corner in ss ff; do \
	    signoff sim $(RX_CONFIG) dqs_rx --corner $$corner > $(RX_DIR)/dqs_rx.$$corner.txt; \
	    status=$$?; cat $(RX_DIR)/dqs_rx.$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
