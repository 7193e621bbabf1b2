# Wufas: build the library views and run the checks that CI runs
#
# The steps run in the order of `make all`; each assumes the one before it.

PYTHON ?= python3
BUILD ?= build
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
# the typical Liberty that this run characterised, the source of every other view
TYPICAL = $(BUILD)/lib/wufas__tt_025C_1v80.lib
# supplies of the comparison study in CI, cut by count if CI outgrows its hour;
# comparison-all always runs all three
COMPARISON_SUPPLIES ?= 1.8 1.2 0.8

DEPS = $(BUILD)/deps.stamp

.PHONY: all deps layouts extract characterise verilog datasheet comparison comparison-all views unit block signoff test ci pending clean

all:
	$(MAKE) deps layouts extract characterise verilog datasheet comparison-all

# the package's Python dependencies, installed again when pyproject.toml changes
deps: $(DEPS)

$(DEPS): pyproject.toml
	$(PYTHON) -m wufas.deps pyproject.toml --stamp $@

layouts: $(DEPS)
	$(PYTHON) -m wufas.build $(BUILD)

extract:
	$(SIGNOFF) extract signoff/wufas.toml
	$(SIGNOFF) extract signoff/wufas.toml sky130_fd_sc_hd__fa_1

characterise:
	$(PYTHON) -m wufas.characterize --build $(BUILD) --jobs $(JOBS) --lef $(BUILD)/lef/wufas.lef

verilog:
	$(PYTHON) -m wufas.verilog $(TYPICAL) $(BUILD)/verilog

# the datasheet from the built Liberty and LEF, and a picture of each adder
datasheet:
	$(PYTHON) -m wufas.datasheet --lib $(BUILD)/lib --lef $(BUILD)/lef/wufas.lef --out $(BUILD)/doc/datasheet.rst
	$(PYTHON) -m wufas.pictures --gds $(BUILD)/gds --out $(BUILD)/pictures

# our adders beside sky130_fd_sc_hd__fa_1, one ngspice session per supply
comparison:
	$(PYTHON) -m wufas.study.comparison --supplies $(COMPARISON_SUPPLIES) --jobs $(JOBS) \
	    --extracted $(BUILD)/extracted --out $(BUILD)/comparison

comparison-all:
	$(MAKE) comparison COMPARISON_SUPPLIES="1.8 1.2 0.8"

# copy rebuilt views over the committed ones after a change
views: all
	cp $(BUILD)/lef/wufas.lef lef/wufas.lef
	cp $(BUILD)/lib/wufas__*.lib lib/
	cp $(BUILD)/verilog/wufas__*.v cells/
	cp $(BUILD)/doc/datasheet.rst doc/datasheet.rst

unit:
	$(PYTHON) -m pytest -q tests

# placed and routed block, with its netlist and padding checks
block: layouts
	$(MAKE) -f flow/block/Makefile block NUM_CORES=$(JOBS) WUFAS_BUILD=$(abspath $(BUILD))

signoff:
	$(SIGNOFF) run signoff/wufas.toml

STEPS = deps layouts extract characterise verilog datasheet comparison unit block signoff

# every step in order, with its wall time in $(BUILD)/steps.txt
test:
	@mkdir -p $(BUILD); : > $(BUILD)/steps.txt
	@for step in $(STEPS); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || exit 1; \
	    printf '%-12s %5d s\n' $$step $$(( $$(date +%s) - start )) >> $(BUILD)/steps.txt; \
	done

ci: test

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
