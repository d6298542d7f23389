# Real-number model checks

PYTHON ?= python3
MODEL_BUILD := build/model
MODEL_PARAMS := model/params/default.svh

.PHONY: model-test

# Check the model against its own equations in Verilator and Icarus
model-test:
	@mkdir -p $(MODEL_BUILD)
	@echo "model-test: tones through the model at $(MODEL_PARAMS)"
	$(PYTHON) -m tavbuf.model_check --params $(MODEL_PARAMS) --build $(MODEL_BUILD)

# Compression curve at tt, outside CI
# The model bench fits the parameters at tt, and the model then sweeps the source power.
.PHONY: compression
compression: all
	@mkdir -p $(MODEL_BUILD)
	@echo "compression: running the model bench at tt"
	signoff sim signoff/tavbuf.toml model --corner tt --samples 0 --out $(MODEL_BUILD)/signoff
	$(PYTHON) -m tavbuf.model_compression --run $(MODEL_BUILD)/signoff/spec/model/tt \
	  --out $(MODEL_BUILD)/compression.csv
