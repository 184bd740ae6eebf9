export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = chirb_block
# the process name, whose layer map the flow takes from its own platform folder
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(abspath $(DESIGN_DIR)/../platform)

export VERILOG_FILES = $(DESIGN_DIR)/chirb_block.v
export SDC_FILE = $(DESIGN_DIR)/chirb_block.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export OR_SEED = 1
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/spares.tcl
