# ==============================================================================
# reset.mk: reset test of the slice logic in Icarus
# ==============================================================================

PYTHON ?= python3

.PHONY: reset

reset:
	$(PYTHON) benches/reset.py
