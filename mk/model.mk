# Verilog-A model, its long records and the datasheet

OPENVAF ?= openvaf
PYTHON ?= python3
RECORDS_JOBS ?= 6
DATASHEET_JOBS ?= 6
# later single-bench runs whose rows join the extracted columns, as --extra-run FOLDER
DATASHEET_EXTRA ?=
RECORDS_CONFIG := records/pomspike.toml

.PHONY: model long-records jitter power-items datasheet datasheet-runs datasheet-doc

model: $(BUILD)/model/pomspike.osdi

$(BUILD)/model/pomspike.osdi: model/pomspike.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# The on-off and biphase trains and the supply and temperature sweeps run on
# the model only, fitted at each point from the block benches. signoff sim exits
# non-zero where a row misses, and the curves must still be written, so the
# plot script reads each run's figures and fails on a missing one.
long-records: all layout
	mkdir -p build/records
	@{ git rev-parse --short HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } | paste -sd' ' > build/records/commit.txt
	-signoff sim $(RECORDS_CONFIG) model_train --corner tt -j 1 --out build/records/train
	-signoff sim $(RECORDS_CONFIG) model_biphase --corner tt -j 1 --out build/records/biphase
	-signoff sim $(RECORDS_CONFIG) model_sweep --corner tt --at vdd=1.2,1.25,1.3,1.35 -j $(RECORDS_JOBS) --out build/records/supply
	-signoff sim $(RECORDS_CONFIG) model_sweep --corner tt --at temp=0,27,50,70 -j $(RECORDS_JOBS) --out build/records/temperature
	$(PYTHON) scripts/long_records.py build/records doc

jitter: all layout
	signoff sim $(RECORDS_CONFIG) jitter --corner tt,slow_cold,fast_hot -j 3 --out build/records/jitter

# Sign-off runs on the extracted core and each drawn block, the macro's
# benches on the schematic, the long records and the jitter estimate, all at
# the commit written to build/datasheet_runs.txt.
datasheet-runs: all layout
	@{ git rev-parse --short HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } | paste -sd' ' > $(BUILD)/datasheet_runs.txt
	signoff run signoff/pomspike.toml -j $(DATASHEET_JOBS)
	for block in schmitt spike shaper bias; do signoff run signoff/$$block.toml -j 3 || exit 1; done
	-signoff sim signoff/pomspike.toml pulse wake sleep schmitt spike logic model sequencer sequencer_flow --schematic --samples 0 -j $(DATASHEET_JOBS) --out build/signoff/pomspike_schematic
	-signoff sim signoff/pomspike.toml sine --schematic --samples 0 -j 3 --out build/signoff/pomspike_schematic_sine
	$(MAKE) long-records jitter power-items

# Supply current by block, pulsing at tt and in power-down at fast_hot
power-items: all layout
	signoff sim $(RECORDS_CONFIG) power_items --corner tt --at enable=1 -j 1 --out build/records/power_pulsing
	signoff sim $(RECORDS_CONFIG) power_items --corner fast_hot --at enable=0 -j 1 --out build/records/power_sleep

datasheet-doc:
	$(PYTHON) scripts/datasheet.py $(DATASHEET_EXTRA)
	$(PYTHON) scripts/plot_pulse.py doc/pulse_extracted.png extracted $(foreach corner,tt slow_cold fast_hot,build/signoff/pomspike/spec/pulse/$(corner))
	$(PYTHON) scripts/plot_wake.py doc/wake_tt.png extracted build/signoff/pomspike/spec/wake/tt

datasheet: datasheet-runs layout-png
	$(MAKE) datasheet-doc
