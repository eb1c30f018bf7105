# Nitrow build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
FRONTEND_STIMULI := build/stimulus/inputs_high.spice build/stimulus/row_change.spice build/stimulus/input_window.spice
STIMULI := build/stimulus/macro.spice build/stimulus/access.spice build/stimulus/recovery.spice $(FRONTEND_STIMULI)
SPLIT := build/energy/nitrow_split.spice
SPICE := spice/array.spice spice/replica_wordline.spice spice/row_decoder.spice spice/column_periphery.spice spice/replica_column.spice spice/nitrow.spice
MEASURE := $(wildcard python/nitrow/*.py)
CONFIGS := $(wildcard signoff/*.toml)
CROSSING_BENCHES ?= offset trim sense access
CROSSING_JOBS ?= 4
TRIM_JOBS ?= 5

COLUMN_CELLS := bitcell replica_cell replica_precharge trim_cap sae_driver
COLUMN_LEAVES := $(addprefix build/xschem/,$(addsuffix .spice,$(COLUMN_CELLS)))

.PHONY: all xschem stimulus layout plots sim energy trim crossings check test signoff clean

all: xschem stimulus layout $(SPLIT)

layout: build/layout/replica_column.gds build/lvs/replica_column.spice

xschem: $(NETLISTS)

stimulus: $(STIMULI)

# Run the macro pattern bench at the typical corner
sim: all
	@echo "== macro pattern bench at tt: two runs of 64 cycles, about 15 CPU minutes each"
	signoff sim signoff/nitrow.toml macro --corner tt

# Split the read energy by block at the typical corner
energy: all
	signoff sim signoff/nitrow.toml energy --corner tt --samples 0 -j 1

# Search the trim code of every corner with a march read at 1.62 V
trim: all
	PYTHONPATH=python $(PYTHON) -m nitrow.trim_search --jobs $(TRIM_JOBS)

# Run each block's shortest bench once at every crossing corner
# The figures are printed even when a row misses, then the verdict is passed on.
crossings: all
	@echo "== crossing runs of $(CROSSING_BENCHES), $(CROSSING_JOBS) at a time"
	@status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(CROSSING_JOBS) --out build/crossings || status=$$?; \
	echo "== figures at each crossing (build/crossings/spec/values.csv)"; \
	cat build/crossings/spec/values.csv; \
	exit $$status

# Run the measurement tests and sign off every configuration
check: all test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Write the pin stimuli of the front-end benches
$(FRONTEND_STIMULI): build/stimulus/%.spice: python/nitrow/frontend.py $(MEASURE)
	@mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m nitrow.frontend $* stimulus $(@D)

# Write the long pin stimuli of the macro benches
build/stimulus/%.spice: python/nitrow/%.py $(MEASURE)
	@mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m nitrow.$* stimulus $(@D)

# Give each block of the macro its own supply
$(SPLIT): $(NETLISTS) $(SPICE) python/nitrow/energy.py
	@mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m nitrow.energy netlist $@ $(NETLISTS) $(SPICE)

# Draw the replica column
build/layout/replica_column.gds: layout/replica_column.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<
	@test -s $@

# Plot the drawn column for the documents
plots: doc/replica_column.png

doc/replica_column.png: build/layout/replica_column.gds layout/plot_column.py
	$(PYTHON_EXE) layout/plot_column.py $< $@

# Join the column's leaves and its level into one schematic for LVS
build/lvs/replica_column.spice: $(COLUMN_LEAVES) spice/replica_column.spice
	@mkdir -p $(@D)
	cat $^ > $@

# Netlist each leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

clean:
	rm -rf build
