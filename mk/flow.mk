# ==============================================================================
# flow.mk: slice logic through the stock OpenROAD flow
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python

FLOW_GDS  := build/flow/run/results/ihp-sg13g2/hs_logic/base/6_final.gds
FLOW_PLOT := doc/img/logic_layout.png

.PHONY: flow flow-png

flow:
	$(PYTHON) flow/run.py

# ------------------------------------------------------------------------------
# Plot for the documents (committed)
# ------------------------------------------------------------------------------

flow-png: $(FLOW_PLOT)

$(FLOW_PLOT): $(FLOW_GDS) flow/layout_png.py
	$(PYTHON_EXE) flow/layout_png.py $< $@
