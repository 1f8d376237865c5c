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

.PHONY: all venv netlist layout signoff test pytest clean check-pdk
.SECONDEXPANSION:

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: netlist layout
	signoff run $(CONFIG)

test: netlist layout pytest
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
# Schematic load check
# ----------------------------------------------------------------------------

netlist: $(CELLS:%=build/netlist/%.check)
	@test -n "$(CELLS)" || { echo "netlist: no schematic design/CELL/CELL.spice" >&2; exit 1; }

# Each port is tied by its name, and a port missing from TIES stops the
# check, because an open input would still give an operating point.
build/netlist/%.check: design/$$*/$$*.spice FORCE | check-pdk
	@mkdir -p build/netlist
	@rm -f $@
	@nodes=""; \
	for port in $$(awk '$$1 == ".subckt" && $$2 == "$*" { for (i = 3; i <= NF && $$i !~ /[=:]/; i++) print $$i; exit }' $<); do \
	  node=""; \
	  for tie in $(TIES); do [ "$${tie%%:*}" = "$$port" ] && node=$${tie#*:}; done; \
	  [ -n "$$node" ] || { echo "netlist: $* port $$port has no load-check connection" >&2; exit 1; }; \
	  nodes="$$nodes $$node"; \
	done; \
	[ -n "$$nodes" ] || { echo "netlist: $< has no .subckt $*" >&2; exit 1; }; \
	printf '%s\n' \
	  "* $*: load check in unity gain at tt" \
	  ".lib $(MODELS) tt" \
	  ".include ../../$<" \
	  "vdd  vdd 0 1.8" \
	  "vss  vss 0 0" \
	  "vinp inp 0 0.9" \
	  "xdut$$nodes $*" \
	  ".control" \
	  "set num_threads=1" \
	  "op" \
	  "let idd_ua = -1e6 * i(vdd)" \
	  "echo \"idd_ua = \$$&idd_ua\"" \
	  ".endc" \
	  ".end" > build/netlist/$*.spice
	@cd build/netlist && ngspice -b $*.spice > $*.log 2>&1 \
	  || { cat $*.log >&2; echo "netlist: ngspice failed on $*" >&2; exit 1; }
	@! grep -i -E '\berror\b|interrupted|aborted|no simulations run|stepping failed|too small' build/netlist/$*.log >&2 \
	  || { echo "netlist: ngspice reported an error on $*, see build/netlist/$*.log" >&2; exit 1; }
	@current=$$(sed -n 's/^idd_ua = //p' build/netlist/$*.log); \
	[ -n "$$current" ] || { echo "netlist: no supply current in build/netlist/$*.log" >&2; exit 1; }; \
	echo "netlist: $* loads, supply current $$current uA"; \
	echo "$$current" > $@

FORCE:

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(VENV) | check-pdk
	$(PYTHON) -m swegm.layout $(LAYOUTS)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# Exit code 5 means that pytest collected nothing, which is a failure here.
pytest: $(VENV)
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
