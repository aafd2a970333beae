# Whole macro layout: the drawn blocks, the kit's interface cells and the routed sequencer

SEQUENCER_GDS ?= build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds
MACRO_CDL ?= build/macro/pomspike.cdl

.PHONY: macro macro-png

# The routed sequencer's GDS comes from the flow's rule in mk/views.mk, and the
# macro reads a copy of it beside the blocks. The sign-off's flow bench reruns
# the flow in build/flow while other runs copy the project, so the copy keeps
# a planted fault's build of the macro off that folder.
macro: layout $(LAYOUT_BUILD)/sequencer_routed.gds
	$(PYTHON_EXE) layout/macro.py $(LAYOUT_BUILD)

$(LAYOUT_BUILD)/sequencer_routed.gds: rtl/sequencer.sv flow/sequencer/config.mk flow/sequencer/constraint.sdc
	$(MAKE) $(SEQUENCER_GDS)
	mkdir -p $(@D)
	cp $(SEQUENCER_GDS) $@

macro-png: macro
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_BUILD)/pomspike.gds doc/layout_macro.png
