# The slate platform: written into build/platform/slate by block/write_platform.py
export PROCESS = 130
export TECH_LEF = $(PLATFORM_DIR)/slate.tlef
export SC_LEF = $(PLATFORM_DIR)/slate_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/slate__tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)
export GDS_LAYER_MAP = $(PLATFORM_DIR)/slate.map
export DONT_USE_CELLS +=

# cells of the library's own
export FILL_CELLS ?= fill_1 fill_2
export TAP_CELL_NAME = tap_1
export TIEHI_CELL_AND_PORT = conb_1 HI
export TIELO_CELL_AND_PORT = conb_1 LO
# buf_2 is named as the buffer, but the steps that would insert one are skipped (doc/block.rst)
export MIN_BUF_CELL_AND_PORTS = buf_2 A X
export ABC_DRIVER_CELL = inv_1
export ABC_LOAD_IN_FF = 5

# floorplan, place and route, as in sky130hs
export PLACE_SITE = unit
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/slate.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
