# ==============================================================================
# sso.mk: replay bench against nine transistor lanes
# ==============================================================================

SSO_CONFIG ?= signoff/lane.toml
SSO_LOGS   := build/sso

.PHONY: sso-check

# ------------------------------------------------------------------------------
# Replay noise within 10 % of nine lanes, typical corner
# ------------------------------------------------------------------------------

sso-check:
	@mkdir -p $(SSO_LOGS)
	@signoff sim $(SSO_CONFIG) sso_byte --corner tt > $(SSO_LOGS)/sso_check.log 2>&1; \
	  status=$$?; cat $(SSO_LOGS)/sso_check.log; exit $$status
