# Whole-macro netlist, LEF abstract and Verilog black box

MACRO_BUILD ?= build/macro
FLOW_RESULT ?= build/flow/results/ihp-sg13g2/sequencer/base
MACRO_GDS ?= build/layout/pomspike.gds
MACRO_LEF ?= build/lef/pomspike.lef
# for a block other than the macro: NAME:DIRECTION[:USE] ports, and --inner-pins
LEF_PORTS ?=
LEF_FLAGS ?=
PYTHON_EXE ?= python3
NGSPICE ?= ngspice

.PHONY: macro-netlist macro-netlist-check macro-lef macro-wires views-check

macro-netlist: $(MACRO_BUILD)/pomspike.sp $(MACRO_BUILD)/pomspike.cdl

# One rule for both of the flow's files, so a parallel make runs the flow once.
$(FLOW_RESULT)/6_final.v $(FLOW_RESULT)/6_final.gds &: rtl/sequencer.sv flow/sequencer/config.mk flow/sequencer/constraint.sdc
	bash scripts/flow_sequencer.sh

$(MACRO_BUILD)/pomspike.sp $(MACRO_BUILD)/pomspike.cdl &: $(FLOW_RESULT)/6_final.v scripts/macro_netlist.py scripts/sp_to_cdl.py $(wildcard circuits/*.sp)
	mkdir -p $(MACRO_BUILD)
	python3 scripts/macro_netlist.py $(FLOW_RESULT)/6_final.v -o $(MACRO_BUILD)/pomspike.sp --cdl $(MACRO_BUILD)/pomspike.cdl > $(MACRO_BUILD)/cell_count.txt
	cat $(MACRO_BUILD)/cell_count.txt

# ngspice must read the whole netlist and run a short transient on it
macro-netlist-check: macro-netlist
	rm -rf $(MACRO_BUILD)/parse
	mkdir -p $(MACRO_BUILD)/parse
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit tests/cases/macro_netlist/parse.sp $(MACRO_BUILD)/pomspike.sp $(MACRO_BUILD)/parse/
	cd $(MACRO_BUILD)/parse && PDK=ihp-sg13g2 $(NGSPICE) -b parse.sp > parse.log 2>&1 || { echo "ngspice failed, see $(MACRO_BUILD)/parse/parse.log" >&2; exit 1; }
	@! grep -v '^OSDI' $(MACRO_BUILD)/parse/parse.log | grep -i -e 'error' -e 'failed' -e 'unknown subckt' -e 'could not find' >&2 || { echo "ngspice reported the errors above" >&2; exit 1; }
	@grep '^macro parse: points [1-9]' $(MACRO_BUILD)/parse/parse.log || { echo "no transient in $(MACRO_BUILD)/parse/parse.log" >&2; exit 1; }

macro-lef: $(MACRO_LEF)

$(MACRO_LEF): $(MACRO_GDS) scripts/write_lef.py
	$(PYTHON_EXE) scripts/write_lef.py $(MACRO_GDS) -o $@ $(if $(LEF_PORTS),--ports $(LEF_PORTS)) $(LEF_FLAGS)

# top-level wire loads for circuits/pomspike.sp, from the whole macro's and the blocks' extractions
macro-wires: macro macro-netlist
	signoff extract signoff/macro.toml pomspike
	for block in bias schmitt spike shaper; do signoff extract signoff/$$block.toml $$block || exit 1; done
	python3 scripts/top_loads.py -o circuits/pomspike.sp

# the black box, and a chip that places it, must read in both Icarus and Yosys
views-check:
	iverilog -g2012 -o /dev/null views/pomspike.v tests/cases/views/chip.v
	yosys -q -p 'read_verilog -sv views/pomspike.v tests/cases/views/chip.v; hierarchy -check -top chip'
	yosys -q -p 'read_slang views/pomspike.v tests/cases/views/chip.v --top chip; hierarchy -check -top chip'
