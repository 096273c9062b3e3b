# ==============================================================================
# rx.mk: DQS receiver runs through the channel
# ==============================================================================

RX_CONFIG  ?= signoff/lane.toml
RX_DIR     := build/rx
RX_CORNERS := ss ff tt

.PHONY: dqs-receiver

# ------------------------------------------------------------------------------
# Every corner, one run at a time
# ------------------------------------------------------------------------------

dqs-receiver:
	mkdir -p $(RX_DIR)
	for corner in $(RX_CORNERS); do \
	    $(SIGNOFF) sim $(RX_CONFIG) dqs_rx --corner $$corner --out $(RX_DIR)/$$corner > $(RX_DIR)/dqs_rx.$$corner.txt; \
	    status=$$?; cat $(RX_DIR)/dqs_rx.$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
