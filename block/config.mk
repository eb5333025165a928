# ncl_add4 in the OpenROAD flow scripts; SLATE_ROOT is the project's folder
export DESIGN_NAME = ncl_add4
export PLATFORM = slate
export PLATFORM_DIR = $(SLATE_ROOT)/build/platform/slate
export WORK_HOME = $(SLATE_ROOT)/build/block
export SYNTH_NETLIST_FILES = $(SLATE_ROOT)/block/ncl_add4.v
export SDC_FILE = $(SLATE_ROOT)/block/ncl_add4.sdc

export CORE_UTILIZATION = 40
# an IO pin reaches 0.8 um in from the die edge and the met3 pads of a met4 strap at the
# core edge up to 0.8 um out of the core; at the default 1 um they came 0.27 um apart (met3.2)
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# every instance kept, the spares and their tie among them
export PRE_FLOORPLAN_TCL = $(SLATE_ROOT)/block/keep.tcl

# no inserted buffer and no clock: the repair steps and clock tree synthesis are left out
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_RESIZE_TCL = $(SLATE_ROOT)/block/no_buffer.tcl
export PRE_CTS_TCL = $(SLATE_ROOT)/block/no_buffer.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SLATE_ROOT)/block/no_buffer.tcl
