# ==============================================================================
# decap.mk: decap impedance benches
# ==============================================================================

DECAP_CONFIG ?= signoff/lane.toml
DECAP_DIR    := build/decap

.PHONY: decap-impedance decap-lanes

# ------------------------------------------------------------------------------
# Impedance at 100 MHz and 1 GHz, slow corner
# ------------------------------------------------------------------------------

decap-impedance:
	mkdir -p $(DECAP_DIR)
	$(SIGNOFF) sim $(DECAP_CONFIG) decap_z --corner ss --out $(DECAP_DIR)/impedance \
	    > $(DECAP_DIR)/impedance.txt; \
	status=$$?; cat $(DECAP_DIR)/impedance.txt; exit $$status

# ------------------------------------------------------------------------------
# Eight replay decaps against one cell of eight lanes, every corner
# ------------------------------------------------------------------------------

decap-lanes:
	mkdir -p $(DECAP_DIR)
	status=0; for corner in tt ss ff; do \
	  $(SIGNOFF) sim $(DECAP_CONFIG) decap_lanes --corner $$corner --out $(DECAP_DIR)/lanes_$$corner \
	      > $(DECAP_DIR)/lanes_$$corner.txt || status=1; \
	  cat $(DECAP_DIR)/lanes_$$corner.txt; \
	done; exit $$status
