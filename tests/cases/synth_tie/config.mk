export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = synth_tie
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(abspath $(DESIGN_DIR)/../../../flow/platform)

export VERILOG_FILES = $(DESIGN_DIR)/synth_tie.v
export SDC_FILE = $(DESIGN_DIR)/synth_tie.sdc
