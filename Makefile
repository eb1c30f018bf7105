# Nitrow build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
STIMULI := build/stimulus/macro.spice build/stimulus/access.spice build/stimulus/recovery.spice
MEASURE := $(wildcard python/nitrow/*.py)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all xschem stimulus sim check test signoff clean

all: xschem stimulus

xschem: $(NETLISTS)

stimulus: $(STIMULI)

# Run the macro pattern bench at the typical corner
sim: all
	signoff sim signoff/nitrow.toml macro --corner tt

# Run the measurement tests and sign off every configuration
check: all test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

# Write the long pin stimuli of the macro benches
build/stimulus/%.spice: python/nitrow/%.py $(MEASURE)
	@mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m nitrow.$* stimulus $(@D)

# Netlist each leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

clean:
	rm -rf build
