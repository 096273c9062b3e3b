# ==============================================================================
# zq.mk: ZQ comparator, calibration sweeps and the pad bench
# ==============================================================================

ZQ_CONFIG  ?= signoff/lane.toml
ZQ_DIR     := build/zq
ZQ_JOBS    ?= $(CORES)
ZQ_CORNERS := tt ss ff

.PHONY: zq-comparator-mc20 zq-sweep pad-bench

# ------------------------------------------------------------------------------
# Comparator offset, 20 mismatch samples at tt
# ------------------------------------------------------------------------------

# About two CPU minutes a sample. The log keeps every sample's offset in both
# swap states.
zq-comparator-mc20:
	mkdir -p $(ZQ_DIR)
	$(SIGNOFF) sim $(ZQ_CONFIG) zq_comp --corner tt --samples 20 -j $(ZQ_JOBS) \
		--out $(ZQ_DIR)/comp_mc20 > $(ZQ_DIR)/comp_mc20.log 2>&1; \
		status=$$?; cat $(ZQ_DIR)/comp_mc20.log; exit $$status

# ------------------------------------------------------------------------------
# Code sweeps of both arms, one corner at a time
# ------------------------------------------------------------------------------

zq-sweep:
	mkdir -p $(ZQ_DIR)
	for corner in $(ZQ_CORNERS); do \
	    $(SIGNOFF) sim $(ZQ_CONFIG) zq --corner $$corner --out $(ZQ_DIR)/$$corner \
	        > $(ZQ_DIR)/zq.$$corner.txt 2>&1; \
	    status=$$?; cat $(ZQ_DIR)/zq.$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ------------------------------------------------------------------------------
# Pad bench, ZQ on the model and the pad on transistors, every corner
# ------------------------------------------------------------------------------

# Needs build/model/hs_link.
pad-bench:
	mkdir -p build/pad
	for corner in $(ZQ_CORNERS); do \
	    $(SIGNOFF) sim $(ZQ_CONFIG) pad --corner $$corner --out build/pad/$$corner \
	        > build/pad/pad.$$corner.txt 2>&1; \
	    status=$$?; cat build/pad/pad.$$corner.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
