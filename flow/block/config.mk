# Wufas routed block: every row cell in one ORFS run on sky130hd

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WUFAS_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = wufas_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/wufas_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# our library, as the same run has just built and characterised it
export WUFAS_BUILD ?= $(WUFAS_ROOT)/build
export ADDITIONAL_LEFS = $(WUFAS_BUILD)/lef/wufas.lef
export ADDITIONAL_GDS = $(foreach cell,fa28_1 fa13_1 ha_1 inv_1 inv_2 tap end,$(WUFAS_BUILD)/gds/wufas__$(cell).gds)
export ADDITIONAL_LIBS = $(WUFAS_BUILD)/lib/wufas__tt_025C_1v80.lib

# results, logs and reports stay out of the source tree
export WORK_HOME ?= $(WUFAS_ROOT)/build/block

# floorplan: the core is sized for the 36 flip-flops, about 1270 um2 of cells in
# 3028 um2, and holds the kit's met4 and met5 straps
export DIE_AREA = 0 0 64 64
export CORE_AREA = 4.14 5.44 59.80 59.84
export PLACE_DENSITY = 0.45
export TAPCELL_TCL = $(BLOCK_DIR)/tapcell.tcl

# keep our instances as drawn and the resizer's buffers out of the ports
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_PDN_TCL = $(BLOCK_DIR)/pdn_connect.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# Padding lives in the detailed placer of each OpenROAD process and is not kept in
# the odb, so it is set again in every stage that places or legalises cells.
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_RESIZE_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/padding.tcl

# Our tap slice fills the gaps, one site each. It was chosen while our slices drew
# no hvtp and kit fillers beside them met at corners across rows (H-1).
export FILL_CELLS = wufas__tap

# fixed seed for a repeatable route
export OR_SEED = 42
