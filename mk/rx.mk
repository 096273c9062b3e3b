# ==============================================================================
# rx.mk: DQS receiver runs through the channel
# ==============================================================================

RX_CONFIG ?= signoff/lane.toml
RX_DIR    := build/rx

.PHONY: dqs-receiver

# ------------------------------------------------------------------------------
# Slow and fast corners
# ------------------------------------------------------------------------------

dqs-receiver:
	mkdir -p $(RX_DIR)
	for corner in ss ff; do \
	    signoff sim $(RX_CONFIG) dqs_rx --corner $$corner --out $(RX_DIR)/$$corner > $(RX_DIR)/dqs_rx.$$corner.txt; \
	    status=$$?; cat $(RX_DIR)/dqs_rx.$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
