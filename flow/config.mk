# Nitrow front end on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nitrow_frontend
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/nitrow_frontend.sv
export SDC_FILE = $(FLOW_DIR)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# Map the latches to the plain latch. The platform sets its own map after
# this file is read, hence the override.
override export LATCH_MAP_FILE := $(FLOW_DIR)/latch_map.v

# Fix a small die
export DIE_AREA = 0 0 40 40
export CORE_AREA = 4.6 5.44 35.42 35.36
export PLACE_DENSITY = 0.5

# Leave the ports unbuffered, so that each input reaches its latch directly
export DONT_BUFFER_PORTS = 1

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Build the tree without non-default rules, because repair_timing after CTS
# stops with ODB-0445 otherwise. The tree is then taken out again and the
# timing repaired in post_cts.tcl.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Seed the detailed router
export OR_SEED = 7
