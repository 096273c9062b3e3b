# ==============================================================================
# rx_gear.mk: receive gearbox synthesis, testbench and timing
# ==============================================================================

YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp
STA      ?= sta

RX_GEAR_DIR   := build/rx_gear
RX_GEAR_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RX_GEAR_MODEL := $(RX_GEAR_CELLS)/sg13g2_stdcell.v $(RX_GEAR_CELLS)/sg13g2_udp.v

.PHONY: rx-gear rx-gear-tb rx-gear-sta

# ------------------------------------------------------------------------------
# Gate netlist
# ------------------------------------------------------------------------------

rx-gear: $(RX_GEAR_DIR)/rx_gear.v

$(RX_GEAR_DIR)/rx_gear.v: rtl/rx_gear.sv rtl/synth.tcl
	mkdir -p $(RX_GEAR_DIR)
	SYNTH_TOP=rx_gear SYNTH_SOURCES=rtl/rx_gear.sv TMPDIR=/tmp $(YOSYS) -q -l $(RX_GEAR_DIR)/yosys.log -c rtl/synth.tcl

# ------------------------------------------------------------------------------
# Testbench on the RTL and on the netlist
# ------------------------------------------------------------------------------

rx-gear-tb: rx-gear
	$(IVERILOG) -g2012 -gno-specify -o $(RX_GEAR_DIR)/rtl_tb.vvp tb/rx_gear_tb.sv rtl/rx_gear.sv $(RX_GEAR_MODEL)
	$(VVP) -n $(RX_GEAR_DIR)/rtl_tb.vvp
	$(IVERILOG) -g2012 -gno-specify -o $(RX_GEAR_DIR)/gate_tb.vvp tb/rx_gear_tb.sv \
	    $(RX_GEAR_DIR)/rx_gear.v $(RX_GEAR_MODEL)
	$(VVP) -n $(RX_GEAR_DIR)/gate_tb.vvp

# ------------------------------------------------------------------------------
# OpenSTA at the slow and fast Liberty
# ------------------------------------------------------------------------------

rx-gear-sta: rx-gear
	for corner in slow fast; do \
	    STA_CORNER=$$corner STA_TOP=rx_gear STA_CLOCKS="clk clkb word_clk word_clkb clk125" $(STA) -exit -no_splash sta/timing.tcl > $(RX_GEAR_DIR)/sta.$$corner.txt || exit 1; \
	    head -n 6 $(RX_GEAR_DIR)/sta.$$corner.txt; \
	done
