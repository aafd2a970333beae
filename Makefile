BUILD := build

$(BUILD):
	mkdir -p $@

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

# Housekeeping

.PHONY: clean

clean:
	rm -rf $(BUILD)
