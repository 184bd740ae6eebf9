# OpenROAD-flow-scripts design configuration of Chirb's block; run.sh sets WORK_HOME and
# writes the netlist that SYNTH_NETLIST_FILES names.

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CHIRB_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = chirb_block
# the process name, whose layer map the flow takes from its own platform folder
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(CHIRB_ROOT)/flow/platform

export VERILOG_FILES = $(BLOCK_DIR)/chirb_block.v
export SDC_FILE = $(BLOCK_DIR)/chirb_block.sdc
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/chirb_block.v

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export OR_SEED = 1

# the clock tree of CLKBUF_X4 is the netlist's own
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_clock_tree.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/release_clock_tree.tcl
