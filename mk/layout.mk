# Core layout builds

LAYOUT_GDS := build/gds/tavbuf_core.gds
BIAS_GDS := build/gds/tavbuf_bias.gds
LAYOUT_PNG := doc/layout.png
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(BIAS_GDS)

# Draw the core from the schematic's sizes
$(LAYOUT_GDS): layout/tavbuf_core.py layout/devices.py cells/tavbuf_core.spice
	@mkdir -p $(@D)
	@echo "layout: drawing $@"
	$(PYTHON_EXE) layout/tavbuf_core.py --schematic cells/tavbuf_core.spice --out $@

# Draw the bias reference from its schematic's sizes
$(BIAS_GDS): layout/tavbuf_bias.py layout/devices.py cells/tavbuf_bias.spice
	@mkdir -p $(@D)
	@echo "layout: drawing $@"
	$(PYTHON_EXE) layout/tavbuf_bias.py --schematic cells/tavbuf_bias.spice --out $@

# Plot the layout for the datasheet
layout-png: $(LAYOUT_GDS) layout/render.py
	@echo "layout: plotting $(LAYOUT_PNG)"
	$(PYTHON_EXE) layout/render.py --gds $(LAYOUT_GDS) --out $(LAYOUT_PNG)
