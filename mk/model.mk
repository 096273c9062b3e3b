# ==============================================================================
# model.mk: C++ link model around the Verilated logic
# ==============================================================================

VERILATOR ?= verilator
CXX       ?= g++

MODEL_DIR     := build/model
MODEL_CTRL    := rtl/hs_prbs.sv rtl/hs_zq.sv rtl/hs_train.sv rtl/hs_regs.sv rtl/hs_ctrl.sv
MODEL_GEAR    := rtl/rx_gear.sv model/sg13g2_buf_16.v
MODEL_SOURCES := $(filter-out model/write_trace.cpp model/read_trace.cpp,$(wildcard model/*.cpp))
MODEL_HEADERS := $(wildcard model/*.h)
MODEL_ROOT    := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_FLAGS   := -std=c++17 -O2 -Wall -Wno-unused-parameter
MODEL_VFLAGS  := --cc -O3 --no-timing -Wno-WIDTH --x-assign fast --x-initial fast -CFLAGS "-std=c++17 -O2"

.PHONY: model logic

model: $(MODEL_DIR)/hs_link $(MODEL_DIR)/write_trace $(MODEL_DIR)/read_trace

logic: $(MODEL_DIR)/hs_link
	$(PYTHON) benches/logic.py

# ------------------------------------------------------------------------------
# Verilated logic
# ------------------------------------------------------------------------------

# hs_ctrl keeps its internal signals public, so the harness can record the
# training's pass map without a port of its own
$(MODEL_DIR)/hs_ctrl/Vhs_ctrl__ALL.a: $(MODEL_CTRL)
	rm -rf $(MODEL_DIR)/hs_ctrl && mkdir -p $(MODEL_DIR)
	$(VERILATOR) $(MODEL_VFLAGS) --public-flat-rw --Mdir $(MODEL_DIR)/hs_ctrl --top-module hs_ctrl $(MODEL_CTRL)
	$(MAKE) -s -j $(CORES) -C $(MODEL_DIR)/hs_ctrl -f Vhs_ctrl.mk Vhs_ctrl__ALL.a verilated.o verilated_threads.o

$(MODEL_DIR)/rx_gear/Vrx_gear__ALL.a: $(MODEL_GEAR)
	rm -rf $(MODEL_DIR)/rx_gear && mkdir -p $(MODEL_DIR)
	$(VERILATOR) $(MODEL_VFLAGS) --Mdir $(MODEL_DIR)/rx_gear --top-module rx_gear $(MODEL_GEAR)
	$(MAKE) -s -j $(CORES) -C $(MODEL_DIR)/rx_gear -f Vrx_gear.mk Vrx_gear__ALL.a

# ------------------------------------------------------------------------------
# Link model
# ------------------------------------------------------------------------------

$(MODEL_DIR)/hs_link: $(MODEL_SOURCES) $(MODEL_HEADERS) $(MODEL_DIR)/hs_ctrl/Vhs_ctrl__ALL.a $(MODEL_DIR)/rx_gear/Vrx_gear__ALL.a
	$(CXX) $(MODEL_FLAGS) -I$(MODEL_DIR)/hs_ctrl -I$(MODEL_DIR)/rx_gear -isystem $(MODEL_ROOT)/include \
	    -isystem $(MODEL_ROOT)/include/vltstd -o $@ $(MODEL_SOURCES) \
	    $(MODEL_DIR)/hs_ctrl/Vhs_ctrl__ALL.a $(MODEL_DIR)/rx_gear/Vrx_gear__ALL.a \
	    $(MODEL_DIR)/hs_ctrl/verilated.o $(MODEL_DIR)/hs_ctrl/verilated_threads.o -pthread

# ------------------------------------------------------------------------------
# Write trace of hs_ctrl with tx_gear
# ------------------------------------------------------------------------------

$(MODEL_DIR)/tx_gear/Vtx_gear__ALL.a: rtl/tx_gear.sv
	rm -rf $(MODEL_DIR)/tx_gear && mkdir -p $(MODEL_DIR)
	$(VERILATOR) $(MODEL_VFLAGS) --Mdir $(MODEL_DIR)/tx_gear --top-module tx_gear rtl/tx_gear.sv
	$(MAKE) -s -j $(CORES) -C $(MODEL_DIR)/tx_gear -f Vtx_gear.mk Vtx_gear__ALL.a

$(MODEL_DIR)/write_trace: model/write_trace.cpp model/registers.h $(MODEL_DIR)/hs_ctrl/Vhs_ctrl__ALL.a $(MODEL_DIR)/tx_gear/Vtx_gear__ALL.a
	$(CXX) $(MODEL_FLAGS) -I$(MODEL_DIR)/hs_ctrl -I$(MODEL_DIR)/tx_gear -isystem $(MODEL_ROOT)/include \
	    -isystem $(MODEL_ROOT)/include/vltstd -o $@ model/write_trace.cpp \
	    $(MODEL_DIR)/hs_ctrl/Vhs_ctrl__ALL.a $(MODEL_DIR)/tx_gear/Vtx_gear__ALL.a \
	    $(MODEL_DIR)/hs_ctrl/verilated.o $(MODEL_DIR)/hs_ctrl/verilated_threads.o -pthread

# ------------------------------------------------------------------------------
# Read trace of hs_ctrl
# ------------------------------------------------------------------------------

$(MODEL_DIR)/read_trace: model/read_trace.cpp model/registers.h model/dram.h $(MODEL_DIR)/hs_ctrl/Vhs_ctrl__ALL.a
	$(CXX) $(MODEL_FLAGS) -I$(MODEL_DIR)/hs_ctrl -isystem $(MODEL_ROOT)/include \
	    -isystem $(MODEL_ROOT)/include/vltstd -o $@ model/read_trace.cpp \
	    $(MODEL_DIR)/hs_ctrl/Vhs_ctrl__ALL.a \
	    $(MODEL_DIR)/hs_ctrl/verilated.o $(MODEL_DIR)/hs_ctrl/verilated_threads.o -pthread

# ------------------------------------------------------------------------------
# Training pass map at 2 Gb/s
# ------------------------------------------------------------------------------

MODEL_SET ?= tests/cases/model_tt.txt

.PHONY: pass-map

pass-map: $(MODEL_DIR)/hs_link
	$(MODEL_DIR)/hs_link train $(MODEL_SET) --map $(MODEL_DIR)/pass_map.txt
	$(PYTHON) benches/pass_map_plot.py $(MODEL_DIR)/pass_map.txt doc/img/pass_map_tt.png \
	    "2 Gb/s, link model at $$(sed -n 's/^# hush-strobe link model parameters at //p' $(MODEL_SET))"

# ------------------------------------------------------------------------------
# Read bathtub at 2 Gb/s
# ------------------------------------------------------------------------------

BATHTUB_BITS ?= 1000000

.PHONY: bathtub

# doc/img/bathtub_tt.png is generated here, from the tt set
bathtub: $(MODEL_DIR)/hs_link
	$(MODEL_DIR)/hs_link bathtub $(MODEL_SET) --bits $(BATHTUB_BITS) --out $(MODEL_DIR)/bathtub.txt
	$(PYTHON) benches/bathtub_plot.py $(MODEL_DIR)/bathtub.txt doc/img/bathtub_tt.png \
	    "Read bathtub (make bathtub), link model at $$(sed -n 's/^# hush-strobe link model parameters at //p' $(MODEL_SET))"
