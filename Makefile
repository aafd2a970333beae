BUILD := build
PYTHON ?= python3
CONFIG := signoff/pomspike.toml

.PHONY: all sim test signoff clean python-packages

all: sequencer sequencer-cells model

# Macro at tt on the extracted blocks: pulse, wake and sine benches, then power-down at fast_hot
sim: all layout python-packages
	signoff sim $(CONFIG) pulse --corner tt --samples 0
	signoff sim $(CONFIG) wake --corner tt --samples 0
	signoff sim $(CONFIG) sine --corner tt --samples 0
	signoff sim $(CONFIG) sleep --corner fast_hot --samples 0

# one test file a worker, since a file's fixtures share its build
TEST_JOBS ?= 8
test: all python-packages views-check
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist loadfile tests

$(BUILD):
	mkdir -p $@

# Python packages of requirements.txt
python-packages: $(BUILD)/python-packages.stamp

$(BUILD)/python-packages.stamp: requirements.txt | $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r $<
	touch $@

# Sequencer logic

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE_LIB ?= /usr/local/lib/ngspice

.PHONY: sequencer test-sequencer

sequencer: $(BUILD)/sequencer

# d_cosim loads ivlng.vpi and the libvvp beside it, so check they are there.
$(BUILD)/sequencer: rtl/sequencer.sv | $(BUILD)
	@test -f $(NGSPICE_LIB)/ivlng.vpi || { echo "$(NGSPICE_LIB)/ivlng.vpi is missing" >&2; exit 1; }
	@test -f $(NGSPICE_LIB)/libvvp.so || { echo "$(NGSPICE_LIB)/libvvp.so is missing" >&2; exit 1; }
	$(IVERILOG) -g2012 -o $@ $<

$(BUILD)/sequencer_tb: tests/sequencer/sequencer_tb.sv rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

test-sequencer: $(BUILD)/sequencer_tb
	$(VVP) -n $<

include mk/cells.mk
include mk/model.mk
include mk/flow.mk

# Housekeeping

clean:
	rm -rf $(BUILD)

include mk/layout.mk
include mk/macro.mk
include mk/crossings.mk
include mk/steps.mk
include mk/views.mk

# Every configuration in signoff/, as CI runs them, side by side
# (scripts/signoff_all.sh says in which order and at which priority). pomspike's
# starts once the blocks are drawn, and the macro's once its layout, LVS and LEF
# are built beside it.
signoff: all $(LAYOUT_GDS) $(LAYOUT_BUILD)/sequencer_routed.gds macro-netlist
	bash scripts/signoff_all.sh
