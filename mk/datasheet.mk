# Datasheet files

# Give DATASHEET_RUNS as a signoff output folder (spec/sp/CORNER, spec/values.csv) to use other
# runs than those of signoff run, and WAKE_RUNS where the wake run at tt is kept apart.
DATASHEET_RUNS ?= build/signoff/tavbuf
WAKE_RUNS ?= $(DATASHEET_RUNS)
TOUCHSTONE_DIR ?= build/touchstone
NOISE_SWEEP_RUNS ?= build/datasheet/noise
COMPRESSION ?= build/model/compression.csv
PLOTS_DIR ?= doc/plots

NOISE_SWEEP_DECK := build/datasheet/noise_sweep.sp
NOISE_POINT := noise v(port_out) vsrc_in lin 1 300meg 300meg 1
# Start at 3 MHz, so that 300 MHz is a point of the 20-a-decade sweep
NOISE_SWEEP := noise v(port_out) vsrc_in dec 20 3meg 3g 1

.PHONY: touchstone noise-sweep datasheet

# Two-port files of the five corners
touchstone:
	$(PYTHON) -m tavbuf.touchstone --runs $(DATASHEET_RUNS) --out $(TOUCHSTONE_DIR)

# Widen the noise bench's one point to a sweep
# Select the spectrum plot before wrdata, because a sweep leaves the integrated noise
# (noise2) as the current plot.
$(NOISE_SWEEP_DECK): benches/noise.sp mk/datasheet.mk
	@mkdir -p $(@D)
	@grep -qxF '$(NOISE_POINT)' $< || { echo "datasheet: $< has no line '$(NOISE_POINT)'"; exit 1; }
	@grep -q '^wrdata noise.txt ' $< || { echo "datasheet: $< writes no noise.txt"; exit 1; }
	sed -e '1s/.*/Tavbuf noise figure against frequency/' \
	  -e 's/^$(NOISE_POINT)$$/$(NOISE_SWEEP)/' \
	  -e '/^wrdata noise.txt /i setplot noise1' $< > $@

# Noise figure against frequency at tt, outside CI
noise-sweep: all $(NOISE_SWEEP_DECK)
	@echo "running the noise sweep at tt"
	signoff sim benches/datasheet/datasheet.toml noise_sweep --corner tt --samples 0 -j 1 \
	  --out $(NOISE_SWEEP_RUNS)

# Datasheet curves
datasheet: noise-sweep
	$(PYTHON) -m tavbuf.datasheet_plots --runs $(DATASHEET_RUNS) --wake-runs $(WAKE_RUNS) \
	  --noise-runs $(NOISE_SWEEP_RUNS) --compression $(COMPRESSION) --out $(PLOTS_DIR)
