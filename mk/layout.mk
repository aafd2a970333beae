# Drawn analog core blocks: GDS, the kit's KLayout LVS and PNG views

LAYOUT_BUILD ?= build/layout
LAYOUT_BLOCKS ?= schmitt bias spike shaper
PYTHON_EXE ?= python3

.PHONY: layout layout-lvs layout-png

layout:
	$(PYTHON_EXE) layout/core.py $(LAYOUT_BUILD)

layout-lvs: layout
	@failed=""; for block in $(LAYOUT_BLOCKS); do \
		PYTHON_EXE=$(PYTHON_EXE) sh scripts/layout_lvs.sh $$block $(LAYOUT_BUILD) || failed="$$failed $$block"; \
	done; \
	test -z "$$failed" || { echo "LVS failed:$$failed" >&2; exit 1; }

layout-png: layout
	for block in $(LAYOUT_BLOCKS); do \
		$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_BUILD)/$$block.gds doc/layout_$$block.png || exit 1; \
	done
