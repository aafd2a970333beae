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

# Every configuration in signoff/, as CI runs them. They run side by side,
# since each leaves cores idle in its serial parts, and print in turn. The
# macro's own configuration is the longest after pomspike's, whose 43 pulse
# runs set CI's time, so the others run at a lower priority and take the
# cores that pomspike's faults leave idle.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all layout-lvs macro-lef
	@rm -rf $(BUILD)/verdicts && mkdir -p $(BUILD)/verdicts
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		priority=10; test "$$name" = pomspike && priority=0; \
		{ nice -n $$priority signoff run $$config > $(BUILD)/verdicts/$$name.log 2>&1; echo $$? > $(BUILD)/verdicts/$$name.code; } & \
	done; wait
	@failed=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat $(BUILD)/verdicts/$$name.log; \
		test "$$(cat $(BUILD)/verdicts/$$name.code 2>/dev/null)" = 0 || failed="$$failed $$config"; \
	done; \
	test -z "$$failed" || { echo "sign-off failed:$$failed" >&2; exit 1; }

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
