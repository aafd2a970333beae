# Block benches and the macro's pulse bench at the crossings of the specification's ranges, outside CI

CROSSINGS_CONFIG ?= crossings/pomspike.toml
CROSSINGS_JOBS ?= 8
PYTHON ?= python3

.PHONY: crossings

# signoff ends OPEN or FAIL when a crossing misses a limit, and the table
# must still be written, so the run's verdict is read from the table.
crossings: layout sequencer python-packages
	-signoff run $(CROSSINGS_CONFIG) --only spec -j $(CROSSINGS_JOBS)
	$(PYTHON) scripts/crossings_table.py --config $(CROSSINGS_CONFIG) --run build/signoff/crossings -o doc/crossings.md

# Single wakes at ss, 70 C and 1.2 V on the extracted core, at every 0.5 ns
# phase of a running trigger, finer around the phase where the wake release
# just makes or just passes over the first edge after en, at tt around its
# own such phase, and with the trigger held low or high until it restarts
# (tt as well). A missed row shows in the table, so the run's verdict is
# read from the table.
WAKE_PHASE_CONFIG ?= crossings/wake_phase.toml
WAKE_PHASE_JOBS ?= 8
WAKE_PHASES := $(shell seq -s, 0.5 0.5 19.5)
WAKE_RELEASE_PHASES := $(shell seq -s, 6.5625 0.0625 6.9375)

.PHONY: wake-phases

wake-phases: layout sequencer
	rm -rf build/wake_phase
	-signoff sim $(WAKE_PHASE_CONFIG) wake_phase --corner ss_hot_low --samples 0 --at phase=$(WAKE_PHASES) --at code=1,3 -j $(WAKE_PHASE_JOBS) --out build/wake_phase/running
	-signoff sim $(WAKE_PHASE_CONFIG) wake_phase --corner ss_hot_low --samples 0 --at phase=$(WAKE_RELEASE_PHASES) --at code=1,3 -j $(WAKE_PHASE_JOBS) --out build/wake_phase/running_fine
	-signoff sim $(WAKE_PHASE_CONFIG) wake_phase --corner tt --samples 0 --at phase=0.5,4,8,9,9.5,10,10.5,11,12,16,19.5 --at code=1,3 -j $(WAKE_PHASE_JOBS) --out build/wake_phase/running_tt
	-signoff sim $(WAKE_PHASE_CONFIG) wake_phase --corner ss_hot_low,tt --samples 0 --at stopped=1,2 --at restart=2,5,10,30 --at code=1,3 -j $(WAKE_PHASE_JOBS) --out build/wake_phase/stopped
	$(PYTHON) scripts/wake_phase_table.py --config $(WAKE_PHASE_CONFIG) --run build/wake_phase/running --run build/wake_phase/running_fine --run build/wake_phase/running_tt --run build/wake_phase/stopped -o doc/wake_phases.md
