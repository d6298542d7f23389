# Core layout builds

LAYOUT_GDS := build/gds/tavbuf_core.gds
LAYOUT_SCHEMATIC := build/layout/tavbuf_core.spice
LAYOUT_PNG := doc/layout.png
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_SCHEMATIC)

# Draw the core from the schematic's sizes
$(LAYOUT_GDS): layout/tavbuf_core.py cells/tavbuf_core.spice
	@mkdir -p $(@D)
	@echo "layout: drawing $@"
	$(PYTHON_EXE) layout/tavbuf_core.py --schematic cells/tavbuf_core.spice --out $@

# Copy the schematic without its wire estimates, which are ideal capacitors that LVS refuses
$(LAYOUT_SCHEMATIC): cells/tavbuf_core.spice
	@mkdir -p $(@D)
	@echo "layout: writing $@ without the wire estimates"
	sed '/^cwire_/d' $< > $@

# Plot the layout for the datasheet
layout-png: $(LAYOUT_GDS) layout/render.py
	@echo "layout: plotting $(LAYOUT_PNG)"
	$(PYTHON_EXE) layout/render.py --gds $(LAYOUT_GDS) --out $(LAYOUT_PNG)
