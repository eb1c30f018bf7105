# Nitrow build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
FRONTEND_STIMULI := build/stimulus/inputs_high.spice build/stimulus/row_change.spice build/stimulus/input_window.spice
STIMULI := build/stimulus/macro.spice build/stimulus/access.spice build/stimulus/recovery.spice build/stimulus/model.spice \
  build/stimulus/read_change.spice build/stimulus/standby.spice $(FRONTEND_STIMULI)
SPLIT := build/energy/nitrow_split.spice
FRONTEND := build/frontend/nitrow_frontend.spice
FRONTEND_SOURCES := rtl/nitrow_frontend.sv flow/config.mk flow/latch_map.v flow/constraints.sdc flow/post_cts.tcl python/nitrow/flow.py python/nitrow/frontend_netlist.py
SPICE := spice/array.spice spice/replica_wordline.spice spice/row_decoder.spice spice/column_periphery.spice spice/replica_column.spice spice/nitrow.spice
MEASURE := $(wildcard python/nitrow/*.py)
# The configurations, their limits and the circuit file that both macro configurations include
CONFIGS := $(wildcard signoff/*.toml)
CROSSING_BENCHES ?= offset trim sense access
CROSSING_JOBS ?= 4
TRIM_JOBS ?= 5
STANDBY_JOBS ?= 3
MODEL_JOBS ?= 2
PLOT_VALUES ?= build/signoff/nitrow/spec/values.csv

COLUMN_CELLS := replica_cell replica_precharge trim_cap sae_driver
COLUMN_LEAVES := $(addprefix build/xschem/,$(addsuffix .spice,$(COLUMN_CELLS)))

.PHONY: all xschem stimulus layout plots sim energy standby trim model-sweep crossings check test signoff clean

all: xschem stimulus layout $(FRONTEND) $(SPLIT)

layout: build/layout/replica_column.gds build/lvs/replica_column.spice

xschem: $(NETLISTS)

stimulus: $(STIMULI)

# Run the macro pattern bench at the typical corner
sim: all
	@echo "== macro pattern bench at tt: two runs of 64 cycles, about 15 CPU minutes each"
	signoff sim signoff/nitrow.toml macro --corner tt

# Split the read energy by block at the typical corner
# The figures are kept for make plots only when the run passes, so a failed
# run never leaves an old table behind.
energy: all
	@echo "== energy bench at tt, about 1.5 CPU minutes (figures in build/energy/figures.txt)"
	@rm -f build/energy/figures.txt
	@status=0; \
	signoff sim signoff/nitrow.toml energy --corner tt --samples 0 -j 1 > build/energy/figures.part 2>&1 || status=$$?; \
	cat build/energy/figures.part; \
	if [ $$status = 0 ]; then mv build/energy/figures.part build/energy/figures.txt; fi; \
	exit $$status

# Run the standby bench at the five corners and print the supply currents
standby: all
	@echo "== standby bench at tt, ss, ff, sf and fs, $(STANDBY_JOBS) at a time"
	@status=0; \
	signoff sim signoff/nitrow.toml standby --corner tt,ss,ff,sf,fs --samples 0 -j $(STANDBY_JOBS) --out build/standby || status=$$?; \
	echo "== supply current at each corner (build/standby/spec/standby/CORNER/post.log)"; \
	PYTHONPATH=python $(PYTHON) -m nitrow.standby table build/standby/spec/standby || status=1; \
	exit $$status

# Search the trim code of every corner with a march read at 1.62 V
trim: all
	PYTHONPATH=python $(PYTHON) -m nitrow.trim_search --jobs $(TRIM_JOBS)

# Run the model bench at every corner and at ss at -40, 27 and 105 C
# It writes the tables of build/model, model/params and the long logic record.
model-sweep: all
	PYTHONPATH=python $(PYTHON) -m nitrow.model sweep --jobs $(MODEL_JOBS)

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
	@status=0; for config in $(filter-out %.limits.toml %.circuit.toml,$(CONFIGS)); do \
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

# Run the front end through the stock OpenROAD flow and write its routed netlist
$(FRONTEND): $(FRONTEND_SOURCES)
	PYTHONPATH=python $(PYTHON) -m nitrow.flow run build/flow
	PYTHONPATH=python $(PYTHON) -m nitrow.frontend_netlist build/flow $@

# Give each block of the macro its own supply
$(SPLIT): $(NETLISTS) $(SPICE) $(FRONTEND) python/nitrow/energy.py
	@mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m nitrow.energy netlist $@ $(NETLISTS) $(SPICE) $(FRONTEND)

# Draw the replica column
build/layout/replica_column.gds: layout/replica_column.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<
	@test -s $@

# Plot the drawn column and the runs' tables for the documents
plots: doc/replica_column.png
	PYTHONPATH=python $(PYTHON) -m nitrow.plots --model build/model --values $(PLOT_VALUES) \
	  --energy build/energy/figures.txt doc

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
