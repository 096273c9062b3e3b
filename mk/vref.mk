# ==============================================================================
# vref.mk: Vref decoupling split, DQS trim and reduced ladder runs
# ==============================================================================

VREF_CONFIG  ?= signoff/lane.toml
VREF_DIR     := build/vref-runs
TRIM_JOBS    ?= $(CORES)
TRIM_SAMPLES ?= 20

.PHONY: vref-split dqs-trim vref-taps

# ------------------------------------------------------------------------------
# Read level middle against the die rails, every corner
# ------------------------------------------------------------------------------

vref-split:
	mkdir -p $(VREF_DIR)
	for corner in tt ss ff; do \
	    $(SIGNOFF) sim $(VREF_CONFIG) vref_split --corner $$corner --out $(VREF_DIR)/split_$$corner \
	        > $(VREF_DIR)/split_$$corner.txt; \
	    status=$$?; cat $(VREF_DIR)/split_$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ------------------------------------------------------------------------------
# DQS trim residual, mismatch at ss, nominal at tt and ff
# ------------------------------------------------------------------------------

# The ss run takes about seven transients a sample, 34 CPU minutes in all,
# so it is a recorded make target and not a CI gate.
dqs-trim:
	mkdir -p $(VREF_DIR)
	$(SIGNOFF) sim $(VREF_CONFIG) dqs_trim --corner ss --samples $(TRIM_SAMPLES) -j $(TRIM_JOBS) \
	    --out $(VREF_DIR)/trim_ss > $(VREF_DIR)/trim_ss.txt 2>&1; \
	    status=$$?; cat $(VREF_DIR)/trim_ss.txt; [ $$status -eq 0 ] || exit $$status
	for corner in tt ff; do \
	    $(SIGNOFF) sim $(VREF_CONFIG) dqs_trim --corner $$corner --out $(VREF_DIR)/trim_$$corner \
	        > $(VREF_DIR)/trim_$$corner.txt 2>&1; \
	    status=$$?; cat $(VREF_DIR)/trim_$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ------------------------------------------------------------------------------
# Reduced ladder's taps against the full ladder, every corner
# ------------------------------------------------------------------------------

vref-taps:
	mkdir -p $(VREF_DIR)
	for corner in tt ss ff; do \
	    $(SIGNOFF) sim $(VREF_CONFIG) vref_taps --corner $$corner --out $(VREF_DIR)/taps_$$corner \
	        > $(VREF_DIR)/taps_$$corner.txt; \
	    status=$$?; cat $(VREF_DIR)/taps_$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
