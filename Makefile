# ==============================================================================
# Makefile: build, tests and sign-off of the DQ slice
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lane.toml
CORNER  ?= tt
CORES   := $(shell nproc)

export TMPDIR ?= /tmp

.PHONY: all setup build test lane signoff pending clean

all: build

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build: setup tx-gear rx-gear model layout

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

# Workers follow nproc, which honours taskset, where -n auto counts the
# machine's physical cores.
test: build
	$(PYTHON) -m pytest -q -n $(CORES) --dist worksteal tests

lane: build
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Block targets
# ------------------------------------------------------------------------------

-include mk/*.mk
