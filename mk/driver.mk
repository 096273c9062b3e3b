# ==============================================================================
# driver.mk: segment code sweep and driver bench per corner
# ==============================================================================

DRIVER_CONFIG  ?= signoff/lane.toml
DRIVER_RESULTS ?= build/driver

.PHONY: segment-sweep driver-bench write-duty

# ------------------------------------------------------------------------------
# Segment resistance over all codes, slow and fast corners
# ------------------------------------------------------------------------------

segment-sweep:
	mkdir -p $(DRIVER_RESULTS)
	set -e; for corner in ss ff; do \
	  log=$(DRIVER_RESULTS)/segsweep_$$corner.txt; \
	  status=0; signoff sim $(DRIVER_CONFIG) segsweep --corner $$corner > $$log 2>&1 || status=$$?; \
	  cat $$log; test $$status -eq 0; \
	done

# ------------------------------------------------------------------------------
# Driver slew, delay and resistance, every corner
# ------------------------------------------------------------------------------

driver-bench:
	mkdir -p $(DRIVER_RESULTS)
	set -e; for corner in tt ss ff; do \
	  log=$(DRIVER_RESULTS)/drv_$$corner.txt; \
	  status=0; signoff sim $(DRIVER_CONFIG) drv --corner $$corner > $$log 2>&1 || status=$$?; \
	  cat $$log; test $$status -eq 0; \
	done

# ------------------------------------------------------------------------------
# Write DQS high time at the DRAM reference, every corner
# ------------------------------------------------------------------------------

write-duty:
	mkdir -p $(DRIVER_RESULTS)
	set -e; for corner in tt ss ff; do \
	  log=$(DRIVER_RESULTS)/wduty_$$corner.txt; \
	  status=0; signoff sim $(DRIVER_CONFIG) wduty --corner $$corner > $$log 2>&1 || status=$$?; \
	  cat $$log; test $$status -eq 0; \
	done
