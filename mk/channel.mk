# ==============================================================================
# channel.mk: channel insertion loss plot
# ==============================================================================

PYTHON ?= python3

CHANNEL_PLOT    := doc/img/channel_loss.png
CHANNEL_SOURCES := benches/channel.spice benches/channel_check.py benches/channel_plot.py

.PHONY: channel

channel: $(CHANNEL_PLOT)

$(CHANNEL_PLOT): $(CHANNEL_SOURCES)
	$(PYTHON) benches/channel_plot.py $@
