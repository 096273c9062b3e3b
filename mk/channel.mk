# ==============================================================================
# channel.mk: channel fit and insertion loss plot
# ==============================================================================

PYTHON ?= python3

CHANNEL_PLOT    := doc/img/channel_loss.png
CHANNEL_SOURCES := benches/channel.spice benches/reference/channel_ladder.spice benches/channel_check.py \
                   benches/channel_plot.py

.PHONY: channel channel-fit

channel: $(CHANNEL_PLOT)

$(CHANNEL_PLOT): $(CHANNEL_SOURCES)
	$(PYTHON) benches/channel_plot.py $@

# Writes benches/channel.spice and benches/reference/channel_ladder.spice
channel-fit:
	$(PYTHON) benches/channel_fit.py
