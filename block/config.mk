# ORFS design of the test block: `make block` writes the platform and the netlist, then tilesieve.block.flow
# runs make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/config.mk in build/block/flow.
TI_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = ti_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(TI_ROOT)/build/platform/ti

# a structural netlist of row cells, so synthesis is skipped
export SYNTH_NETLIST_FILES = $(TI_ROOT)/build/block/ti_block.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(TI_ROOT)/block/constraint.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4.2
export PLACE_DENSITY = 0.55

# every instance of the netlist is kept as written
export PRE_FLOORPLAN_TCL = $(TI_ROOT)/block/dont_touch.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export PRE_CTS_TCL = $(TI_ROOT)/block/cts_open.tcl
export POST_CTS_TCL = $(TI_ROOT)/block/cts_keep.tcl
export SKIP_CTS_REPAIR_TIMING = 1
