# ------------------------------------------------------------------------------
# Makefile  --  builds, benches and tests of the DCM regulator
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CORNER  ?= tt

.PHONY: all test check signoff regulate pending clean

all: rtl synth

include rtl/rtl.mk

# ------------------------------------------------------------------------------
# Tests: measurement scripts, controller, then every sign-off configuration
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

check: test signoff pending

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Main job: the regulate bench at one corner
# ------------------------------------------------------------------------------

regulate: all
	$(SIGNOFF) sim signoff/regulator.toml regulate --corner $(CORNER)

clean:
	rm -rf build
