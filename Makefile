# ----------------------------------------------------------------------------
# Makefile    Build, sweep and sign-off targets of the slicer
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables plots slice unit check cpu clean power power-extracted offset-split match model-check flow calsim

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

slice: layout
	signoff sim signoff/slicer.toml decide --corner tt

unit:
	$(PYTHON) -m pytest -q tests

check: tables layout unit
	@set -e; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config; \
	done

# ----------------------------------------------------------------------------
# Design figures outside the sign-off
# ----------------------------------------------------------------------------

power:
	signoff sim benches/design.toml power --corner tt --out build/design/power

power-extracted: layout
	signoff sim benches/design.toml power_extracted --corner tt -D core_layout=build/layout/slicer_core.gds \
	    -D core_schematic=circuit/slicer_core.sp \
	    --out build/design/power_extracted

offset-split: layout
	signoff sim benches/design.toml offsetsplit --corner tt -D core_layout=build/layout/slicer_core.gds \
	    -D core_schematic=circuit/slicer_core.sp \
	    --out build/design/offset_split

match:
	signoff sim benches/design.toml vtmatch unitmatch --corner tt --samples 30 --out build/design/match

model-check:
	signoff sim benches/design.toml modelcheck --corner tt -j 1 --out build/work/model-check

# ----------------------------------------------------------------------------
# Calibration controller
# ----------------------------------------------------------------------------

flow:
	$(PYTHON) benches/flow.py

calsim: layout
	signoff sim benches/calsim.toml calsim --corner tt -j 1 --out build/work/calsim

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------

.PHONY: layout layout-plot

layout:
	$(PYTHON) layout/slicer_core.py build/layout/slicer_core.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/slicer_core.gds doc/plots/core_layout.png

# ----------------------------------------------------------------------------
# Datasheet curves, from the sign-off run in build/signoff/slicer
# ----------------------------------------------------------------------------

.PHONY: datasheet-plots

datasheet-plots:
	$(PYTHON) -m uvea.plot_datasheet build/signoff/slicer doc/plots

# ----------------------------------------------------------------------------
# Logic benches on the synthesised netlist
# ----------------------------------------------------------------------------

.PHONY: gate-sim

gate-sim:
	$(PYTHON) benches/gates.py build/work/gates
