export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = alu8
# the process name, whose layer map the flow takes from its own platform folder
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(abspath $(DESIGN_DIR)/../../platform)

export VERILOG_FILES = $(DESIGN_DIR)/alu8.v
export SDC_FILE = $(DESIGN_DIR)/alu8.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export OR_SEED = 1
