# ==============================================================================
# hs_ctrl.mk: slice controller synthesis, testbench and timing
# ==============================================================================

YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp
STA      ?= sta

HS_CTRL_DIR   := build/hs_ctrl
HS_CTRL_RTL   := rtl/hs_prbs.sv rtl/hs_zq.sv rtl/hs_train.sv rtl/hs_regs.sv rtl/hs_ctrl.sv
HS_CTRL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
HS_CTRL_MODEL := $(HS_CTRL_CELLS)/sg13g2_stdcell.v $(HS_CTRL_CELLS)/sg13g2_udp.v

.PHONY: hs-ctrl hs-ctrl-tb hs-ctrl-gate-tb hs-ctrl-sta

# ------------------------------------------------------------------------------
# Gate netlist
# ------------------------------------------------------------------------------

hs-ctrl: $(HS_CTRL_DIR)/hs_ctrl.v

$(HS_CTRL_DIR)/hs_ctrl.v: $(HS_CTRL_RTL) rtl/synth.tcl
	mkdir -p $(HS_CTRL_DIR)
	SYNTH_TOP=hs_ctrl SYNTH_SOURCES="$(HS_CTRL_RTL)" TMPDIR=/tmp $(YOSYS) -q -l $(HS_CTRL_DIR)/yosys.log -c rtl/synth.tcl

# ------------------------------------------------------------------------------
# Testbench on the RTL and on the netlist
# ------------------------------------------------------------------------------

hs-ctrl-tb:
	mkdir -p $(HS_CTRL_DIR)
	$(IVERILOG) -g2012 -o $(HS_CTRL_DIR)/rtl_tb.vvp tb/hs_ctrl_tb.sv $(HS_CTRL_RTL)
	$(VVP) -n $(HS_CTRL_DIR)/rtl_tb.vvp

# The netlist run takes several minutes, so it stays out of make test
hs-ctrl-gate-tb: hs-ctrl
	$(IVERILOG) -g2012 -gno-specify -o $(HS_CTRL_DIR)/gate_tb.vvp tb/hs_ctrl_tb.sv \
	    $(HS_CTRL_DIR)/hs_ctrl.v $(HS_CTRL_MODEL)
	$(VVP) -n $(HS_CTRL_DIR)/gate_tb.vvp

# ------------------------------------------------------------------------------
# OpenSTA at the slow and fast Liberty
# ------------------------------------------------------------------------------

hs-ctrl-sta: hs-ctrl
	for corner in slow fast; do \
	    STA_CORNER=$$corner STA_TOP=hs_ctrl STA_CLOCKS=clk125 $(STA) -exit -no_splash sta/timing.tcl > $(HS_CTRL_DIR)/sta.$$corner.txt || exit 1; \
	    head -n 2 $(HS_CTRL_DIR)/sta.$$corner.txt; \
	done
