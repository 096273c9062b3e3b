# ==============================================================================
# lane.mk: lane plots, the 1 Gb/s lane, one-word writes and deck cost
# ==============================================================================

LANE_RUN  := build/signoff/lane.sim.lane/spec/lane/tt/lane
LANE_LOGS := build/lane

.PHONY: eye-plot lane-1g lane-write-one lane-cost lane-gate-preamble

eye-plot:
	$(PYTHON) benches/eye_plot.py $(LANE_RUN) doc/img/read_eye_tt.png

# ------------------------------------------------------------------------------
# PRBS7 write and read at 1 Gb/s (half_rate), typical corner
# ------------------------------------------------------------------------------

lane-1g: build
	@mkdir -p $(LANE_LOGS)
	@$(SIGNOFF) sim $(CONFIG) lane_1g --corner tt --out $(LANE_LOGS)/1g > $(LANE_LOGS)/lane_1g.log 2>&1; \
	  status=$$?; cat $(LANE_LOGS)/lane_1g.log; exit $$status

# ------------------------------------------------------------------------------
# One-word write at 2 and 1 Gb/s, typical corner
# ------------------------------------------------------------------------------

lane-write-one: build
	@mkdir -p $(LANE_LOGS)
	@$(SIGNOFF) sim $(CONFIG) lane_write_one --corner tt --out $(LANE_LOGS)/write_one > $(LANE_LOGS)/lane_write_one.log 2>&1; \
	  status=$$?; cat $(LANE_LOGS)/lane_write_one.log; exit $$status

# ------------------------------------------------------------------------------
# Full and reduced read decks, typical corner
# ------------------------------------------------------------------------------
# The reduced deck's eye must stay within 1 mV and 0.005 UI of the full deck's.

lane-cost: build
	@mkdir -p $(LANE_LOGS)
	@$(SIGNOFF) sim $(CONFIG) lane_read_cost --corner tt --out $(LANE_LOGS)/cost > $(LANE_LOGS)/lane_cost.log 2>&1; \
	  status=$$?; cat $(LANE_LOGS)/lane_cost.log; exit $$status

# ------------------------------------------------------------------------------
# Read decks with rx_en raised inside the preamble's low clock, typical corner
# ------------------------------------------------------------------------------

lane-gate-preamble: build
	@mkdir -p $(LANE_LOGS)
	@$(SIGNOFF) sim $(CONFIG) lane_read_gate_preamble --corner tt --out $(LANE_LOGS)/gate_preamble \
	  > $(LANE_LOGS)/lane_gate_preamble.log 2>&1; status=$$?; cat $(LANE_LOGS)/lane_gate_preamble.log; exit $$status
