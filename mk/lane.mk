# ==============================================================================
# lane.mk: lane plots
# ==============================================================================

LANE_RUN := build/signoff/lane.sim.lane/spec/lane/tt/lane

.PHONY: eye-plot

eye-plot:
	$(PYTHON) benches/eye_plot.py $(LANE_RUN) doc/img/read_eye_tt.png
