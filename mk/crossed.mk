# ==============================================================================
# crossed.mk: shortest benches at the crossed corners
# ==============================================================================

CROSSED_CONFIG  := corners/crossed.toml
CROSSED_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSED_BENCHES := model pad dly_fine clksel
CROSSED_RUNS    := build/crossed
CROSSED_TARGETS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),crossed-$(corner)-$(bench)))

.PHONY: crossed-corners $(CROSSED_TARGETS)

# Run with make -k -j3: each bench starts a third of the cores' ngspice runs.
crossed-corners: $(CROSSED_TARGETS)
	@grep -h "^row " $(CROSSED_RUNS)/*.log

$(CROSSED_TARGETS): crossed-%: build
	@mkdir -p $(CROSSED_RUNS)
	@corner=$(word 1,$(subst -, ,$*)); bench=$(word 2,$(subst -, ,$*)); \
	  $(SIGNOFF) sim $(CROSSED_CONFIG) $$bench --corner $$corner --out $(CROSSED_RUNS)/$* \
	    > $(CROSSED_RUNS)/$*.log 2>&1; \
	  status=$$?; tail -n 30 $(CROSSED_RUNS)/$*.log; exit $$status
