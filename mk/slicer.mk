# ==============================================================================
# slicer.mk: recorded 100-sample slicer mismatch run
# ==============================================================================

SLICER_CONFIG  ?= signoff/lane.toml
SLICER_JOBS    ?= $(CORES)
SLICER_RECORD  ?= build/slicer-mc100

.PHONY: slicer-mc100

# ------------------------------------------------------------------------------
# Mismatch run at tt
# ------------------------------------------------------------------------------

# The run takes about two CPU minutes a sample, so it is a make target and not
# a CI gate. Its log and table are kept under build/.
slicer-mc100:
	mkdir -p $(dir $(SLICER_RECORD))
	signoff sim $(SLICER_CONFIG) slicer --samples 100 --corner tt \
		-j $(SLICER_JOBS) --out $(SLICER_RECORD) > $(SLICER_RECORD).log 2>&1; \
		status=$$?; cat $(SLICER_RECORD).log; exit $$status
