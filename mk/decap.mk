# ==============================================================================
# decap.mk: decap impedance against the quasi-static reference
# ==============================================================================

DECAP_CONFIG ?= signoff/lane.toml
DECAP_DIR    := build/decap

.PHONY: decap-impedance

# ------------------------------------------------------------------------------
# Impedance at 100 MHz and 1 GHz, slow corner
# ------------------------------------------------------------------------------

decap-impedance:
	mkdir -p $(DECAP_DIR)
	$(SIGNOFF) sim $(DECAP_CONFIG) decap_z --corner ss --out $(DECAP_DIR)/impedance \
	    > $(DECAP_DIR)/impedance.txt; \
	status=$$?; cat $(DECAP_DIR)/impedance.txt; exit $$status
