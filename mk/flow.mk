# Wake sequencer OpenROAD flow

FLOW_BUILD := build/flow

.PHONY: flow

# Run the stock flow on the sequencer
# The figures are kept in build/flow/figures.txt as well.
flow:
	@mkdir -p $(FLOW_BUILD)
	bash -o pipefail -c 'SIGNOFF_DIR=$(FLOW_BUILD) bash flow/run.sh | tee $(FLOW_BUILD)/figures.txt'
