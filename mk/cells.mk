# Sequencer logic as a SPICE netlist of SG13G2 cells

SEQUENCER_RTL ?= rtl/sequencer.sv
SEQUENCER_BUILD ?= build/cells
PYTHON ?= python3
YOSYS ?= yosys

.PHONY: sequencer-cells
sequencer-cells: $(SEQUENCER_BUILD)/sequencer_cells.sp

$(SEQUENCER_BUILD)/sequencer_cells.json: $(SEQUENCER_RTL) scripts/synth_sequencer.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp SEQUENCER_RTL=$(abspath $(SEQUENCER_RTL)) SEQUENCER_BUILD=$(abspath $(SEQUENCER_BUILD)) \
		$(YOSYS) -q -l $(@D)/synth.log -c scripts/synth_sequencer.tcl

$(SEQUENCER_BUILD)/sequencer_cells.sp: $(SEQUENCER_BUILD)/sequencer_cells.json scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< -o $@ > $(@D)/cell_count.txt
