# ==============================================================================
# tx.mk: transmit gearbox synthesis and serializer benches
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
YOSYS   ?= yosys

TX_GEAR_DIR     := build/tx_gear
TX_GEAR_SOURCES := rtl/tx_gear.sv rtl/synth.tcl benches/tx/netlist.py

.PHONY: tx-gear tx-deck tx-bench

# ------------------------------------------------------------------------------
# Gate netlist for the lane
# ------------------------------------------------------------------------------

tx-gear: $(TX_GEAR_DIR)/tx_gear.spice

$(TX_GEAR_DIR)/tx_gear.spice: $(TX_GEAR_SOURCES)
	mkdir -p $(TX_GEAR_DIR)
	SYNTH_TOP=tx_gear SYNTH_SOURCES=rtl/tx_gear.sv TMPDIR=/tmp $(YOSYS) -q -l $(TX_GEAR_DIR)/yosys.log -c rtl/synth.tcl
	$(PYTHON) benches/tx/netlist.py $(TX_GEAR_DIR)/tx_gear.json tx_gear $@

# ------------------------------------------------------------------------------
# Serializer bench, one corner a run
# ------------------------------------------------------------------------------

tx-deck:
	$(PYTHON) benches/tx/deck.py benches/tx.sp

TX_CONFIG ?= signoff/lane.toml
TX_CORNER ?= tt

tx-bench: tx-gear
	$(SIGNOFF) sim $(TX_CONFIG) tx --corner $(TX_CORNER)
