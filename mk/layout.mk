# ==============================================================================
# layout.mk: slicer pair layout and its plot
# ==============================================================================

PYTHON     ?= python3

LAYOUT_GDS  := build/gds/slicer_pair.gds
LAYOUT_PLOT := doc/img/slicer_pair_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/slicer_pair.py
	$(PYTHON) layout/slicer_pair.py $@

# ------------------------------------------------------------------------------
# Plot for the documents (committed)
# ------------------------------------------------------------------------------

layout-png: $(LAYOUT_PLOT)

$(LAYOUT_PLOT): $(LAYOUT_GDS) layout/plot.py
	$(PYTHON) layout/plot.py $< $@
