# Drawn analog core blocks: GDS, the kit's KLayout LVS and PNG views

LAYOUT_BUILD ?= build/layout
LAYOUT_BLOCKS ?= schmitt bias spike shaper
PYTHON_EXE ?= python3

.PHONY: layout layout-lvs layout-png

# The kit's PCell library writes and deletes a fixed file name in the temporary
# folder as it loads, so two layout runs at once (planted faults run side by
# side) can delete each other's copy. Each run gets its own folder.
layout:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/core.py $(LAYOUT_BUILD); code=$$?; rm -rf $$tmp; exit $$code

# the same drawing, only when the script or a schematic has changed since
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=$(LAYOUT_BUILD)/%.gds)

$(LAYOUT_GDS) &: layout/core.py $(wildcard circuits/*.sp)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/core.py $(LAYOUT_BUILD); code=$$?; rm -rf $$tmp; exit $$code

layout-lvs: layout macro macro-netlist
	@failed=""; for block in $(LAYOUT_BLOCKS); do \
		PYTHON_EXE=$(PYTHON_EXE) sh scripts/layout_lvs.sh $$block $(LAYOUT_BUILD) || failed="$$failed $$block"; \
	done; \
	PYTHON_EXE=$(PYTHON_EXE) sh scripts/layout_lvs.sh pomspike $(LAYOUT_BUILD) $(MACRO_CDL) || failed="$$failed pomspike"; \
	test -z "$$failed" || { echo "LVS failed:$$failed" >&2; exit 1; }

layout-png: layout
	for block in $(LAYOUT_BLOCKS); do \
		$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_BUILD)/$$block.gds doc/layout_$$block.png || exit 1; \
	done
