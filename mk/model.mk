# Real-number model checks

PYTHON ?= python3
MODEL_BUILD := build/model
MODEL_PARAMS := tests/cases/model_codes.svh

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

# Corner parameter files for the model's users
# Copy the files that the model bench wrote in a signoff run, CI's by default.
MODEL_RUNS ?= build/signoff/tavbuf
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
.PHONY: model-params
model-params:
	@for corner in $(MODEL_CORNERS); do \
	  source=$(MODEL_RUNS)/spec/model/$$corner/tavbuf_model_params.svh; \
	  test -f $$source || { echo "model-params: $$source is missing"; exit 1; }; \
	  echo "model-params: $$corner from $$source"; \
	  cp $$source model/params/$$corner.svh; \
	done

# The variant's corner parameter files, with each code's parameters
# Copy the files that the model bench wrote in a signoff run of Tavbuf-PGA, CI's by default.
PGA_MODEL_RUNS ?= build/signoff/tavbuf_pga
.PHONY: model-params-pga
model-params-pga:
	@mkdir -p model/params/pga
	@for corner in $(MODEL_CORNERS); do \
	  source=$(PGA_MODEL_RUNS)/spec/model/$$corner/tavbuf_model_params.svh; \
	  test -f $$source || { echo "model-params-pga: $$source is missing"; exit 1; }; \
	  grep -q "GAIN_3" $$source || { echo "model-params-pga: $$source holds no code parameters"; exit 1; }; \
	  echo "model-params-pga: $$corner from $$source"; \
	  cp $$source model/params/pga/$$corner.svh; \
	done
