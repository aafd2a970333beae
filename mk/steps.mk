# Maximum step and length of the pulse, wake and sine testbenches, each
# against a 2 ps run of its own deck at every corner

STEP_CHECK_JOBS ?= 3
PYTHON ?= python3

# The comparison runs on the schematics while the drawn blocks are
# redrawn. Clear this to run it on the extracted blocks.
STEP_CHECK_NETLIST ?= --schematic

.PHONY: step-check

step-check: sequencer
	$(PYTHON) scripts/step_check.py $(STEP_CHECK_NETLIST) -j $(STEP_CHECK_JOBS) -o doc/bench_steps.md \
		--bench wake 2p/600n 5p/600n 10p/600n \
		--bench sine 2p/184n 2p/84n 5p/84n 10p/84n

# The pulse bench on the extracted blocks, whose 43 runs set the sign-off's time
.PHONY: pulse-step-check

pulse-step-check: sequencer
	$(PYTHON) scripts/step_check.py -j $(STEP_CHECK_JOBS) --build build/steps_pulse -o doc/pulse_bench_steps.md \
		--title "Time steps of the pulse bench" \
		--bench pulse 2p/136n 3p/136n 4p/136n

# The macro's own pulse bench, on the whole extracted macro of its own
# configuration. It only runs the settled train, so its candidates stop
# 0.37 ns after the rising edge that ends it.
.PHONY: macro-step-check

macro-step-check: macro macro-netlist
	$(PYTHON) scripts/step_check.py --config signoff/macro.toml --build build/steps_macro -j $(STEP_CHECK_JOBS) \
		-o doc/macro_bench_steps.md \
		--title "Time steps of the macro's pulse bench" --bench macro_pulse 2p/84n 3p/82.5n
