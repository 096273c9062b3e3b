# ==============================================================================
# sso.mk: replay bench, nine lanes and the crossing comparison
# ==============================================================================

SSO_CONFIG  ?= signoff/lane.toml
SSO_LOGS    := build/sso
SSO_COMPARE := $(foreach corner,ss ff,$(foreach bench,sso sso_plain,sso-compare-$(bench)-$(corner)))

.PHONY: sso-check sso-plain $(SSO_COMPARE)

# ------------------------------------------------------------------------------
# Replay noise within 10 % of nine lanes, typical corner
# ------------------------------------------------------------------------------

sso-check:
	@mkdir -p $(SSO_LOGS)
	@signoff sim $(SSO_CONFIG) sso_byte --corner tt > $(SSO_LOGS)/sso_check.log 2>&1; \
	  status=$$?; cat $(SSO_LOGS)/sso_check.log; exit $$status

# ------------------------------------------------------------------------------
# Averaging against single-path crossing, slow and fast corners
# ------------------------------------------------------------------------------

# Run with make -j2 or more: each of the four runs keeps one ngspice busy.
sso-plain: $(SSO_COMPARE)
	@printf "%-12s %-7s %-14s %s\n" crossing corner noise_mv_pp pushout_ps
	@for run in $(SSO_COMPARE); do \
	  line=$$(grep -h "^sso\(_plain\)\? \(ss\|ff\): noise_mv_pp=" $(SSO_LOGS)/$$run.log) || exit 1; \
	  echo "$$line" | sed 's/^sso_plain /single-path /; s/^sso /averaging /; s/[:,=]/ /g' | \
	    awk '{ printf "%-12s %-7s %-14s %s\n", $$1, $$2, $$4, $$6 }'; \
	done

$(SSO_COMPARE): sso-compare-%:
	@mkdir -p $(SSO_LOGS)
	@bench=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); \
	  $(SIGNOFF) sim $(SSO_CONFIG) $$bench --corner $$corner --out $(SSO_LOGS)/$@ \
	    > $(SSO_LOGS)/$@.log 2>&1; \
	  status=$$?; tail -n 5 $(SSO_LOGS)/$@.log; exit $$status
