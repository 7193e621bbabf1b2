# Routed block: ORFS to the final GDS and odb, then the netlist, placement and timing checks
#
#   make -f flow/block/Makefile block     from the top, a clean run
#   make -C flow/block flow               the ORFS stages that are out of date

BLOCK := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(abspath $(BLOCK)/../..)

PYTHON ?= python3
# the library build whose GDS, LEF and Liberty the block uses
WUFAS_BUILD ?= $(ROOT)/build
export WUFAS_BUILD
STA ?= sta
NUM_CORES ?= $(shell nproc)
WORK_HOME ?= $(ROOT)/build/block
RESULTS = $(WORK_HOME)/results/sky130hd/wufas_block/base

ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(BLOCK)/config.mk WORK_HOME=$(WORK_HOME) NUM_CORES=$(NUM_CORES)

.PHONY: block flow kept check timing clean

block:
	$(MAKE) -f $(BLOCK)/Makefile clean
	$(MAKE) -f $(BLOCK)/Makefile flow
	$(MAKE) -f $(BLOCK)/Makefile kept
	$(MAKE) -f $(BLOCK)/Makefile check
	$(MAKE) -f $(BLOCK)/Makefile timing

GDS = $(foreach cell,fa28_1 fa13_1 ha_1,$(WUFAS_BUILD)/gds/wufas__$(cell).gds)
LIBS = $(foreach corner,tt_025C_1v80 ss_100C_1v60,$(WUFAS_BUILD)/lib/wufas__$(corner).lib)

flow: $(GDS) $(LIBS)
	@test -n "$(FLOW_HOME)" || { echo "FAIL: FLOW_HOME is not set"; exit 1; }
	$(ORFS) finish

# the cells' GDS comes from the library build
$(GDS):
	$(MAKE) -C $(ROOT) layouts

# characterisation takes minutes, so a missing Liberty file stops the block
$(LIBS):
	@echo "FAIL: $@ is missing; run make characterise first"; exit 1

# synthesis and the resizer must leave our instances and the registers as written
kept:
	cd $(ROOT) && $(PYTHON) -m wufas.kept --clock clk $(BLOCK)/wufas_block.v \
	    $(RESULTS)/1_2_yosys.v $(RESULTS)/6_final.v

check:
	cd $(ROOT) && $(PYTHON) -m wufas.placement $(RESULTS)/6_final.odb

# OpenSTA on the routed block, and its paths beside a sum of Liberty arcs
CORNERS = tt_025C_1v80 ss_100C_1v60
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$*.lib
TIMING = $(WORK_HOME)/timing

timing: $(foreach corner,$(CORNERS),timing-$(corner))

timing-%:
	@test -n "$(PDK_ROOT)" || { echo "FAIL: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(TIMING)
	@RESULTS=$(RESULTS) SDC=$(BLOCK)/constraint.sdc KIT_LIB=$(KIT_LIB) WUFAS_LIB=$(WUFAS_BUILD)/lib/wufas__$*.lib \
	    REPORT=$(TIMING)/$*.rpt $(STA) -no_init -no_splash -exit $(BLOCK)/timing.tcl > $(TIMING)/$*.log 2>&1 \
	    || { tail -n 20 $(TIMING)/$*.log; echo "FAIL: OpenSTA stopped at $*"; exit 1; }
	cd $(ROOT) && $(PYTHON) -m wufas.blocktiming $(TIMING)/$*.rpt $(KIT_LIB) $(WUFAS_BUILD)/lib/wufas__$*.lib

clean:
	rm -rf $(WORK_HOME)
