# ------------------------------------------------------------------------------
# Makefile  --  builds, benches and tests of the DCM regulator
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CORNER  ?= tt

.PHONY: all test check signoff regulate long-runs pending clean

all: rtl synth layout

include rtl/rtl.mk
include layout/layout.mk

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

# ------------------------------------------------------------------------------
# Long steady runs: 1.5 us at 5 and 10 mA at every corner, band of each window
# ------------------------------------------------------------------------------
# About 25 CPU minutes a run. The table is committed as doc/long_runs.txt.

LONG_OUT := build/long

long-runs: all
	$(SIGNOFF) sim signoff/regulator.toml steady --corner tt,slow,fast --at iload=5e-3,10e-3 \
	    --at tstop=1500n -j 6 --out $(LONG_OUT) > $(LONG_OUT).log 2>&1 || { tail -20 $(LONG_OUT).log; exit 1; }
	@{ echo "Long steady runs, extracted phase: make long-runs (signoff sim, 1.5 us, 200 ns windows from 100 ns)"; \
	   for run in $(LONG_OUT)/spec/steady/*; do \
	       echo; echo "$$(basename $$run)"; \
	       $(PYTHON) scripts/dcm_measure.py windows $$run || exit 1; \
	   done; } > doc/long_runs.txt
	@cat doc/long_runs.txt

clean:
	rm -rf build
