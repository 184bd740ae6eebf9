CHIRB_ROOT := $(abspath $(PLATFORM_DIR)/../..)
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2

export PROCESS = ihp-sg13g2
export CHIRB_PYTHON ?= $(CHIRB_ROOT)/.venv/bin/python

# technology and cells
# The kit's technology LEF gains NWell and PWell, on which the bias pins of the tapless cells lie, so the
# flow's first step writes it into the work folder.
export TECH_LEF = $(abspath $(WORK_HOME))/chirb_tech.lef
# the site's LEF is read before the cells that name it
export SC_LEF = $(CHIRB_ROOT)/lef/chirb_site.lef
export ADDITIONAL_LEFS = $(CHIRB_ROOT)/lef/chirb.lef
# run.sh passes the Liberty that it checked the cell names against
export CHIRB_LIBERTY ?= $(CHIRB_ROOT)/lib/chirb_typ_1p20V_25C_nominal.lib
export LIB_FILES = $(CHIRB_LIBERTY)
# the GDS of the cells in the LEF alone, so that a test structure built beside them is not merged in
export GDS_FILES = $(foreach cell,$(shell sed -n 's/^MACRO //p' $(CHIRB_ROOT)/lef/chirb.lef),$(CHIRB_ROOT)/build/gds/$(cell).gds)
export DONT_USE_CELLS = BIASTAP ISOCAP FILL1 FILL2
export FILL_CELLS = FILL1 FILL2

$(TECH_LEF): $(KIT_PLATFORM)/lef/sg13g2_tech.lef $(PLATFORM_DIR)/tech_lef.py
	$(CHIRB_PYTHON) $(PLATFORM_DIR)/tech_lef.py $< $@

# synthesis
export TIEHI_CELL_AND_PORT = TIEHI Y
export TIELO_CELL_AND_PORT = TIELO Y
export MIN_BUF_CELL_AND_PORTS = BUF_X2 A Y
export ABC_DRIVER_CELL = BUF_X2
export ABC_LOAD_IN_FF = 6.0

# clock tree
# OpenROAD-flow-scripts passes no root or sink buffer, so the arguments are given whole
export CTS_BUF_LIST = CLKBUF_X8 CLKBUF_X4
export CTS_ROOT_BUF = CLKBUF_X8
export CTS_SINK_BUF = CLKBUF_X4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUF_LIST)} -root_buf $(CTS_ROOT_BUF) \
	-sink_clustering_buffer $(CTS_SINK_BUF)

# no antenna diode in the library
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# floorplan
export PLACE_SITE = ChirbSite
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/taps.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
# the VPW and VNW ring lies between the rows and the pins
export CORE_MARGIN ?= 4.5

# placement
export PLACE_DENSITY ?= 0.6

# routing
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES ?= $(KIT_PLATFORM)/rcx_patterns.rules

# final
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
