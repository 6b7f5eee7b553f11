# ----------------------------------------------------------------------------
# Makefile    Build, sweep and sign-off targets of the slicer
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables plots slice unit check cpu clean

all: tables

# ----------------------------------------------------------------------------
# Sizing tables
# ----------------------------------------------------------------------------

tables:
	$(PYTHON) -m uvea.tables build/tables

plots: tables
	$(PYTHON) -m uvea.plot_tables build/tables

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

slice:
	signoff sim signoff/slicer.toml decide --corner tt

unit:
	$(PYTHON) -m pytest -q tests

check: tables unit
	@set -e; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config; \
	done

clean:
	rm -rf build
