# ----------------------------------------------------------------------------
# Makefile: netlists, layouts, tests and sign-off of swegm
# ----------------------------------------------------------------------------

PYTHON  = build/venv/bin/python
VENV    = build/venv/.stamp
CONFIG  = signoff/sample_hold.toml
PENDING = signoff/pending
MODELS  = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
LAYOUTS = sh_ota

# Cells with a committed schematic design/CELL/CELL.spice
CELLS := $(foreach dir,$(wildcard design/*),$(if $(wildcard $(dir)/$(notdir $(dir)).spice),$(notdir $(dir))))

# Load-check connections, PORT:NODE, in unity gain
TIES = vdd:vdd vss:vss inp:inp inn:out out:out

.PHONY: all venv views netlist layout tables charts bench-tables size signoff test pytest clean check-pdk
.SECONDEXPANSION:

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: netlist layout
	signoff run $(CONFIG)

test: netlist layout tables pytest
	signoff run $(CONFIG)
	@echo
	@echo "Open items ($(PENDING)):"
	@cat $(PENDING)

signoff: | check-pdk
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)

$(VENV): requirements.txt
	rm -rf build/venv
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Views written from the sizes
# ----------------------------------------------------------------------------

# The netlist of sh_ota and the loop bench are written under build/views, and
# sign-off holds the committed copies equal to them. `python -m swegm views
# --root .` renews the committed copies.
views: $(VENV)
	$(PYTHON) -m swegm views --root build/views

# ----------------------------------------------------------------------------
# Schematic load check
# ----------------------------------------------------------------------------

netlist: views $(CELLS:%=build/netlist/%.check)
	@test -n "$(CELLS)" || { echo "netlist: no schematic design/CELL/CELL.spice" >&2; exit 1; }

# Each port is tied by its name, with the models and settings of swegm.spice.
build/netlist/%.check: design/$$*/$$*.spice $(VENV) FORCE | check-pdk
	@mkdir -p build/netlist
	@rm -f $@
	@$(PYTHON) -m swegm.loadcheck --folder build/netlist/$* $< $(TIES) > $@.new
	@mv $@.new $@

FORCE:

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: views | check-pdk
	$(PYTHON) -m swegm.layout $(LAYOUTS)
	@for cell in $(LAYOUTS); do \
	  $(PYTHON) -m swegm.layout.guard_ring build/gds/$$cell.gds $$cell || exit 1; \
	done

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------

# Builds only the tables that are missing or out of date.
tables: $(VENV) | check-pdk
	$(PYTHON) -m swegm tables

charts: tables
	$(PYTHON) -m swegm charts

# Rebuilds every table to time it.
bench-tables: $(VENV) | check-pdk
	$(PYTHON) -m swegm bench-tables

# ----------------------------------------------------------------------------
# Sizer
# ----------------------------------------------------------------------------

# Takes sh_ota as drawn and sizes the bank around it, with the budgets the
# design misses listed in the file.
size: tables
	$(PYTHON) -m swegm size --ota design/sh_ota/drawn.toml

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# Exit code 5 means that pytest collected nothing, which is a failure here.
pytest: $(VENV) tables
	@$(PYTHON) -m pytest; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest: no test was run" >&2; exit 1; fi; \
	exit $$status

# ----------------------------------------------------------------------------
# Checks and clean-up
# ----------------------------------------------------------------------------

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set, it must name the folder that holds sky130A" >&2; exit 1; }
	@test -f "$(MODELS)" || { echo "no SKY130 models at $(MODELS)" >&2; exit 1; }

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -prune -exec rm -rf {} +
