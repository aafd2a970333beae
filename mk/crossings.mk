# Block benches at the crossings of the specification's ranges, outside CI

CROSSINGS_CONFIG ?= crossings/pomspike.toml
CROSSINGS_JOBS ?= 8
PYTHON ?= python3

.PHONY: crossings

# signoff ends OPEN or FAIL when a crossing misses a limit, and the table
# must still be written, so the run's verdict is read from the table.
crossings:
	-signoff run $(CROSSINGS_CONFIG) --only spec -j $(CROSSINGS_JOBS)
	$(PYTHON) scripts/crossings_table.py --config $(CROSSINGS_CONFIG) --run build/signoff/crossings -o doc/crossings.md
