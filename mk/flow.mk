# Sequencer through the stock OpenROAD flow

.PHONY: sequencer-flow
sequencer-flow:
	bash scripts/flow_sequencer.sh
